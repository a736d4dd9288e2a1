# a PNP unit's collector ring of p-tap whose psdm ends on the tap's outer edge and runs 125 nm past its inner edge
expect = "fail"
says = ["psd.5b: 1 p-tap shape, 1 shortfall", "psd.5b: psdm encloses the p-tap by less than 125 nm at (3350, 3350) nm, over 6950 x 6950 nm"]
tap = [[0, 0, 6700, 500], [0, 6200, 6700, 6700], [0, 0, 500, 6700], [6200, 0, 6700, 6700]]
psdm = [[0, 0, 6700, 625], [0, 6075, 6700, 6700], [0, 0, 625, 6700], [6075, 0, 6700, 6700]]
