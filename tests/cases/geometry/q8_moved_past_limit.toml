# one grid step more than at the limit
expect = "fail"
says = ["centroid of e8 is 5.625 nm off the array centre, past 5 nm"]
never_says = ["centroid of e1 is"]

[[array.move]]
column = 3
row = 2
dx = 45
