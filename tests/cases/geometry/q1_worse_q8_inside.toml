# Q1 past the limit, Q8 on it
expect = "fail"
says = ["centroid of e1 is 10.000 nm off", "worst centroid: e1, 10.000 nm"]
never_says = ["centroid of e8 is"]

[[array.move]]
column = 2
row = 2
dy = 10

[[array.move]]
column = 3
row = 2
dx = 40
