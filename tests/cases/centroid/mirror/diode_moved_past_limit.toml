# the diode's left finger 12 nm right, so its centroid is 6 nm off
expect = "fail"
options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "gate", "--source", "vdd", "--dummy", "vdd", "--device", "gate", "--device", "out_a"]
says = ["centroid of gate is 6.000 nm off the array centre, past 5 nm"]
never_says = ["centroid of out_a is"]

[mirror]
pattern = "D a g g a D"
cascode = false

[[mirror.finger]]
index = 2
dx = 12
