# psdm 120 nm past the p+ diff at the top, 125 nm elsewhere
expect = "fail"
says = ["psd.5a: psdm encloses the p+ diff by less than 125 nm", "over 2250 x 5 nm", "implants: FAIL, 1 problem"]
diff = [[0, 0, 2000, 1000]]
psdm = [[-125, -125, 2125, 1120]]
