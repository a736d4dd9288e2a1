# one diffusion, half under psdm and half under nsdm: the split is no butting edge, since no tap lies there
expect = "fail"
says = ["psd.5a: psdm encloses the p+ diff by less than 125 nm", "nsd.5a: nsdm encloses the n+ diff by less than 125 nm", "implants: FAIL, 2 problems"]
diff = [[0, 0, 4000, 1000]]
psdm = [[-125, -125, 2000, 1125]]
nsdm = [[2000, -125, 4125, 1125]]
