# a 1 um slot through the right side of the p-tap, its metals still whole
expect = "fail"
says = ["ring vss (p-tap) is not closed", "ring vdd (n-tap): closed"]
never_says = ["devices:"]

[[rings]]
kind = "p"
net = "vss"
slot = true

[[rings]]
kind = "n"
net = "vdd"
