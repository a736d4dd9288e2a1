# tap with p+ implant inside an n-well is no p-tap
expect = "fail"
says = ["ring vss (p-tap) missing: no p-tap on vss"]

[[rings]]
kind = "p"
net = "vss"
well = "whole"

[[rings]]
kind = "n"
net = "vdd"
