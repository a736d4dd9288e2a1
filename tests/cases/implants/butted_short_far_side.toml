# butted as in butted_p_diff_n_tap, but psdm is 120 nm past the p+ diff on the side away from the tap
expect = "fail"
says = ["psd.5a: psdm encloses the p+ diff by less than 125 nm", "over 5 x 1250 nm", "implants: FAIL, 1 problem"]
never_says = ["nsd.5b: nsdm encloses"]
diff = [[0, 0, 2000, 1000]]
psdm = [[-120, -125, 2000, 1125]]
tap = [[2000, 0, 2500, 1000]]
nsdm = [[2000, -125, 2625, 1125]]
