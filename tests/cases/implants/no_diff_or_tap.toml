# an implant over nothing: the check has nothing to judge
expect = "fail"
says = ["has no diff (65/20) or tap (65/44)", "implants: FAIL, not checked"]
psdm = [[0, 0, 2000, 1000]]
