# an inner out_b finger 12 nm right
expect = "fail"
says = ["centroid of out_b is 6.000 nm off the array centre, past 5 nm"]
never_says = ["centroid of out_c is"]

[[mirror.finger]]
index = 2
dx = 12
