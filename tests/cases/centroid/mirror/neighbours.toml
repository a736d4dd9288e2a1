# each output's two fingers side by side; only out_c sits in the middle
expect = "fail"
says = ["centroid of out_a is 16000.000 nm off", "centroid out_c: 2 fingers, offset 0.000 nm"]
never_says = ["centroid of out_c is"]

[mirror]
pattern = "D a a b b c c d d e e D"
