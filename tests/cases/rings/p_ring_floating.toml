# the p-tap has no contacts, so its vss label is on the metals alone
expect = "fail"
says = ["ring vss (p-tap) missing: no p-tap on vss", "p-taps: 1, on no labelled net"]

[[rings]]
kind = "p"
net = "vss"
contacts = false

[[rings]]
kind = "n"
net = "vdd"
