expect = "pass"
says = ["dummies: 0 on vss", "centroid ga: 4 fingers, offset 0.000 nm"]

[pair]
pattern = "A B B A A B B A"
