# psdm 120 nm past the p-tap on the right, 125 nm elsewhere
expect = "fail"
says = ["psd.5b: psdm encloses the p-tap by less than 125 nm", "over 5 x 750 nm", "implants: FAIL, 1 problem"]
tap = [[0, 0, 2000, 500]]
psdm = [[-125, -125, 2120, 625]]
