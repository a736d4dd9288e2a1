# the vss ring, then a closed 300 nm tap around a 2 um hole in its core, strapped to it on met1
# The check meets the small tap first, because the merged shapes come in order of their top edges.
expect = "pass"
says = ["p-taps: 2, on vss", "ring vss (p-tap): closed, hole 10000 x 10000 nm, width 500 nm"]
never_says = ["hole 2000 x 2000 nm"]
options = ["--cell", "dt_guard_ring", "--ring", "vss:p"]
straps = [[1100, -200, 5250, 200]]

[[rings]]
kind = "p"
net = "vss"

[[rings]]
kind = "p"
around = [-1000, -1000, 1000, 1000]
width = 300
