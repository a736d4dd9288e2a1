# the least move of Q1 on the 5 nm grid that lies past the limit
expect = "fail"
says = ["centroid of e1 is 7.071 nm off the array centre, past 5 nm"]
never_says = ["centroid of e8 is"]

[[array.move]]
column = 2
row = 2
dx = 5
dy = 5
