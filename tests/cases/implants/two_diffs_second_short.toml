# two p+ diffs; psdm is 120 nm past the second one on its left
expect = "fail"
says = ["psd.5a: 2 p+ diff shapes, 1 shortfall", "at (2878, 500) nm, over 5 x 1250 nm", "implants: FAIL, 1 problem"]
diff = [[0, 0, 2000, 1000], [3000, 0, 5000, 1000]]
psdm = [[-125, -125, 2125, 1125], [2880, -125, 5125, 1125]]
