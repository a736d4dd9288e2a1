# the dummy's gate would pull the centre left if it were counted
expect = "pass"
says = ["dummies: 1 on vss", "centroid ga: 4 fingers, offset 0.000 nm", "centroid gb: 4 fingers, offset 0.000 nm"]

[pair]
pattern = "D A B B A A B B A"
