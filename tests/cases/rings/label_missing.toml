expect = "fail"
says = ["label vdd is missing", "rings: FAIL, not checked"]

[[rings]]
kind = "p"
net = "vss"

[[rings]]
kind = "n"
