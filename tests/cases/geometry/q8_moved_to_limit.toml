# 40 nm over eight units puts the centroid of e8 exactly on the limit
expect = "pass"
says = ["centroid e8: 8 units, offset 5.000 nm (dx 5.000, dy 0.000)", "worst centroid: e8, 5.000 nm"]

[[array.move]]
column = 3
row = 2
dx = 40
