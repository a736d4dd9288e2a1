expect = "fail"
says = ["label vss is missing", "centroid: FAIL, not checked"]

[pair]
labels = ["ga", "gb", "da", "db", "tail"]
