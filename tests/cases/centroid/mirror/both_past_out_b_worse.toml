expect = "fail"
says = ["centroid of out_b is 9.000 nm off", "centroid of out_c is 7.000 nm off", "worst centroid: out_b, 9.000 nm, limit 5 nm"]

[[mirror.finger]]
index = 2
dx = 18

[[mirror.finger]]
index = 3
dx = -14
