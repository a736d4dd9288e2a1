# one out_c finger 2400 nm long against 2000 nm
expect = "fail"
says = ["centroid of out_c is 863.636 nm off the array centre, past 5 nm"]

[[mirror.finger]]
index = 3
length = 2400
