# nsdm 120 nm past the n-tap on the left, 125 nm elsewhere
expect = "fail"
says = ["nsd.5b: nsdm encloses the n-tap by less than 125 nm", "over 5 x 750 nm", "implants: FAIL, 1 problem"]
tap = [[0, 0, 2000, 500]]
nsdm = [[-120, -125, 2125, 625]]
nwell = [[-500, -500, 2500, 1000]]
