# the built cell: a p-tap ring on vss around an empty core, then an n-tap ring on vdd in its ring of n-well
expect = "pass"
says = [
  "ring vss (p-tap): closed, hole 10000 x 10000 nm, width 500 nm",
  "ring vdd (n-tap): closed, hole 13000 x 13000 nm, width 500 nm",
  "nested: ring vss (p-tap) inside ring vdd (n-tap)",
  "devices: no diff inside ring vss (p-tap)",
]

[[rings]]
kind = "p"
net = "vss"

[[rings]]
kind = "n"
net = "vdd"
