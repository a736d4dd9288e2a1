# the n-well stops short of the n-tap's right side
expect = "fail"
says = ["n-tap on vdd is not wholly inside nwell", "ring vdd (n-tap): closed"]

[[rings]]
kind = "p"
net = "vss"

[[rings]]
kind = "n"
net = "vdd"
well = "short"
