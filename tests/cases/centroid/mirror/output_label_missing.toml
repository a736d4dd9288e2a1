expect = "fail"
says = ["label out_c is missing", "centroid: FAIL, not checked"]

[mirror]
labels = ["out_a", "out_b", "out_d", "out_e", "gate", "cascode", "vdd"]
