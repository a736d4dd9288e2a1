expect = "fail"
says = ["label gate is missing"]

[mirror]
labels = ["out_a", "out_b", "out_c", "out_d", "out_e", "cascode", "vdd"]
