expect = "fail"
says = ["layer psdm (94/20) is missing", "rings: FAIL, not checked"]
omit_layers = ["psdm"]
