# the same collector ring with psdm 125 nm past the tap on both sides
expect = "pass"
says = ["psd.5b: 1 p-tap shape, 0 shortfalls"]
tap = [[0, 0, 6700, 500], [0, 6200, 6700, 6700], [0, 0, 500, 6700], [6200, 0, 6700, 6700]]
psdm = [[-125, -125, 6825, 625], [-125, 6075, 6825, 6825], [-125, -125, 625, 6825], [6075, -125, 6825, 6825]]
