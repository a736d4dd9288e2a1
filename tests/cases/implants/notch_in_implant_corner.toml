# psdm 125 nm past the p+ diff on every side but for a 5 nm notch in its lower-left corner, which
# lies 170 nm from the diffusion's corner and so meets the rule's Euclidean 125 nm
expect = "pass"
diff = [[0, 0, 2000, 1000]]
psdm = [[-125, -120, 2125, 1125], [-120, -125, 2125, 1125]]
