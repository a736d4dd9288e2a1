# gb's bar and label are drawn, but none of its fingers
expect = "fail"
says = ["gb has no finger", "centroid ga: 4 fingers, offset 0.000 nm"]

[pair]
pattern = "D A A A A D"
