# a p-tap butted against an n+ diff: each implant ends on the butting edge and runs 125 nm past the other sides
expect = "pass"
says = ["psd.5b: 1 p-tap shape, 0 shortfalls", "nsd.5a: 1 n+ diff shape, 0 shortfalls"]
tap = [[0, 0, 500, 1000]]
psdm = [[-125, -125, 500, 1125]]
diff = [[500, 0, 2500, 1000]]
nsdm = [[500, -125, 2625, 1125]]
