expect = "fail"
says = ["label e8 is missing"]

[array]
labels = ["e1", "vss"]
