# nsdm 120 nm past the n+ diff at the bottom, 125 nm elsewhere
expect = "fail"
says = ["nsd.5a: nsdm encloses the n+ diff by less than 125 nm", "over 2250 x 5 nm", "implants: FAIL, 1 problem"]
diff = [[0, 0, 2000, 1000]]
nsdm = [[-125, -120, 2125, 1125]]
