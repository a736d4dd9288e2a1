# psdm 120 nm past the p+ diff on the left, 125 nm elsewhere
expect = "fail"
says = ["psd.5a: 1 p+ diff shape, 1 shortfall", "psd.5a: psdm encloses the p+ diff by less than 125 nm", "over 5 x 1250 nm", "implants: FAIL, 1 problem"]
diff = [[0, 0, 2000, 1000]]
psdm = [[-120, -125, 2125, 1125]]
