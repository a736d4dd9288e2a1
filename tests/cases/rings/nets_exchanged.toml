# the p-tap labelled vdd and the n-tap vss
expect = "fail"
says = [
  "ring vss (p-tap) missing: no p-tap on vss",
  "ring vdd (n-tap) missing: no n-tap on vdd",
  "p-taps: 1, on vdd",
]

[[rings]]
kind = "p"
net = "vdd"

[[rings]]
kind = "n"
net = "vss"
