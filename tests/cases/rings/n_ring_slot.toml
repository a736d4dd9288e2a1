expect = "fail"
says = ["ring vdd (n-tap) is not closed", "ring vss (p-tap): closed"]
never_says = ["nested:"]

[[rings]]
kind = "p"
net = "vss"

[[rings]]
kind = "n"
net = "vdd"
slot = true
