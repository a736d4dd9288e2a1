expect = "fail"
says = ["layer poly (66/20) is missing", "centroid: FAIL, not checked"]

[pair]
omit_layers = ["poly"]
