expect = "fail"
says = ["label gb is missing", "centroid: FAIL, not checked"]

[pair]
labels = ["ga", "da", "db", "tail", "vss"]
