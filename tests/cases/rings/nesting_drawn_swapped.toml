# the n-tap ring drawn inside the p-tap ring
expect = "fail"
says = [
  "ring vss (p-tap) does not lie inside the hole of ring vdd (n-tap)",
  "ring vdd (n-tap): closed, hole 10000 x 10000 nm",
  "ring vss (p-tap): closed, hole 13000 x 13000 nm",
]

[[rings]]
kind = "n"
net = "vdd"

[[rings]]
kind = "p"
net = "vss"
