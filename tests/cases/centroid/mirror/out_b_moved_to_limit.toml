# an inner out_b finger 10 nm right
expect = "pass"
says = ["centroid out_b: 2 fingers, offset 5.000 nm (dx 5.000, dy 0.000)", "worst centroid: out_b, 5.000 nm, limit 5 nm"]

[[mirror.finger]]
index = 2
dx = 10
