expect = "pass"
says = [
  "ring vss (p-tap): closed, hole 10000 x 10000 nm, width 340 nm",
  "ring vdd (n-tap): closed, hole 12680 x 12680 nm, width 800 nm",
]

[[rings]]
kind = "p"
net = "vss"
width = 340

[[rings]]
kind = "n"
net = "vdd"
width = 800
