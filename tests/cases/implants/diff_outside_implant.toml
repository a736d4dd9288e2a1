# psdm covers the p+ diff but for its left 500 nm
expect = "fail"
says = ["psd.5a: psdm encloses the p+ diff by less than 125 nm", "diff under no implant at (250, 500) nm, over 500 x 1000 nm", "implants: FAIL, 2 problems"]
diff = [[0, 0, 2000, 1000]]
psdm = [[500, -125, 2125, 1125]]
