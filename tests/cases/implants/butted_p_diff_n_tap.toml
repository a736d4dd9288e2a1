# a p+ diff butted against an n-tap: each implant ends on the butting edge and runs 125 nm past the other sides
expect = "pass"
says = ["psd.5a: 1 p+ diff shape, 0 shortfalls", "nsd.5b: 1 n-tap shape, 0 shortfalls"]
diff = [[0, 0, 2000, 1000]]
psdm = [[-125, -125, 2000, 1125]]
tap = [[2000, 0, 2500, 1000]]
nsdm = [[2000, -125, 2625, 1125]]
