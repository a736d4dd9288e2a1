expect = "pass"
says = ["dummies: 0 on vdd", "centroid out_a: 2 fingers, offset 0.000 nm"]

[mirror]
pattern = "a b c d e e d c b a"
