# the load's form, drains straight to their outputs
expect = "pass"
says = ["centroid out_c: 2 fingers, offset 0.000 nm", "dummies: 2 on vdd"]
never_says = ["left out"]

[mirror]
cascode = false
