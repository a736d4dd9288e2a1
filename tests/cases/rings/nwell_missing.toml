expect = "fail"
says = ["layer nwell (64/20) is missing", "rings: FAIL, not checked"]

[[rings]]
kind = "p"
net = "vss"

[[rings]]
kind = "n"
net = "vdd"
well = "none"
