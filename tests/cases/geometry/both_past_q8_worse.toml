expect = "fail"
says = ["centroid of e1 is 10.000 nm off", "centroid of e8 is 15.000 nm off", "worst centroid: e8, 15.000 nm"]

[[array.move]]
column = 2
row = 2
dx = -10

[[array.move]]
column = 3
row = 2
dx = 120
