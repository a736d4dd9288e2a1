# an inner gb finger 20 nm right puts gb on the limit, which passes
expect = "pass"
says = ["centroid gb: 4 fingers, offset 5.000 nm (dx 5.000, dy 0.000)", "worst centroid: gb, 5.000 nm, limit 5 nm"]

[[pair.finger]]
index = 3
dx = 20
