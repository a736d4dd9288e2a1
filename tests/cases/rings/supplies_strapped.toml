# the clean cell with a met1 strap across from the right side of the vss ring to that of the vdd ring
expect = "fail"
says = ["labels vdd and vss are on one net"]
straps = [[5200, 2000, 6800, 2500]]
