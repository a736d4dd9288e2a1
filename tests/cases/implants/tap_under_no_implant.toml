# a p+ diff in its psdm and, beside it, a tap under neither implant
expect = "fail"
says = ["tap under no implant at (4250, 250) nm, over 500 x 500 nm", "implants: FAIL, 1 problem"]
diff = [[0, 0, 2000, 1000]]
psdm = [[-125, -125, 2125, 1125]]
tap = [[4000, 0, 4500, 500]]
