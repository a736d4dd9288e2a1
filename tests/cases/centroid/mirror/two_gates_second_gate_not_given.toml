# without --gate gate2, the fingers of out_b are left out, so out_b has none
expect = "fail"
options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "gate", "--source", "vdd", "--dummy", "vdd", "--device", "out_a", "--device", "out_b"]
says = ["left out: 4 fingers on gate2"]

[mirror]
pattern = "D a b2 b2 a a b2 b2 a D"
cascode = false
