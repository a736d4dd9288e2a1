expect = "pass"
says = ["array: 10 fingers", "centroid out_a: 2 fingers, offset 0.000 nm", "centroid out_e: 2 fingers, offset 0.000 nm", "dummies: 4 on vdd", "left out: 10 fingers on cascode"]
