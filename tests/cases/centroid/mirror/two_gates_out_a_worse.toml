# an inner out_a finger 36 nm right and an inner out_b finger on gate2 28 nm left
expect = "fail"
options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "gate", "--gate", "gate2", "--source", "vdd", "--dummy", "vdd", "--device", "out_a", "--device", "out_b"]
says = ["centroid of out_a is 9.000 nm off", "centroid of out_b is 7.000 nm off", "worst centroid: out_a, 9.000 nm, limit 5 nm"]

[mirror]
pattern = "D a b2 b2 a a b2 b2 a D"
cascode = false

[[mirror.finger]]
index = 4
dx = 36

[[mirror.finger]]
index = 2
dx = -28
