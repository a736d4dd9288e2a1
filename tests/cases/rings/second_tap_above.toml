# a closed 300 nm tap around a 2 um hole above the vss ring, strapped to it on met1, then the ring
# The check meets the ring first, because the merged shapes come in order of their top edges.
expect = "pass"
says = ["p-taps: 2, on vss", "ring vss (p-tap): closed, hole 10000 x 10000 nm, width 500 nm"]
never_says = ["hole 2000 x 2000 nm"]
options = ["--cell", "dt_guard_ring", "--ring", "vss:p"]
straps = [[-200, 5250, 200, 7150]]

[[rings]]
kind = "p"
around = [-1000, 7300, 1000, 9300]
width = 300

[[rings]]
kind = "p"
net = "vss"
