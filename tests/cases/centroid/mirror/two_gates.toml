# out_b on a second gate net, as M5 of the op-amp's load
expect = "pass"
options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "gate", "--gate", "gate2", "--source", "vdd", "--dummy", "vdd", "--device", "out_a", "--device", "out_b"]
says = ["centroid out_a: 4 fingers, offset 0.000 nm", "centroid out_b: 4 fingers, offset 0.000 nm"]

[mirror]
pattern = "D a b2 b2 a a b2 b2 a D"
cascode = false
