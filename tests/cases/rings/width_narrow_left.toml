# the vss ring 340 nm wide on the left, 800 nm on the right and 500 nm at top and bottom
expect = "pass"
says = ["ring vss (p-tap): closed, hole 10000 x 10000 nm, width 340 nm"]

[[rings]]
kind = "p"
net = "vss"
widths = { left = 340, right = 800 }

[[rings]]
kind = "n"
net = "vdd"
