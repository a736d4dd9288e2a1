# Q8 past the limit, Q1 on it
expect = "fail"
says = ["centroid of e8 is 10.000 nm off", "worst centroid: e8, 10.000 nm"]
never_says = ["centroid of e1 is"]

[[array.move]]
column = 2
row = 2
dy = 5

[[array.move]]
column = 3
row = 2
dx = 80
