# a load's form: a diode and one output, no cascodes
expect = "pass"
options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "gate", "--source", "vdd", "--dummy", "vdd", "--device", "gate", "--device", "out_a"]
says = ["centroid gate: 2 fingers, offset 0.000 nm", "centroid out_a: 2 fingers, offset 0.000 nm"]

[mirror]
pattern = "D a g g a D"
cascode = false
