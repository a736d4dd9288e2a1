# a b c d e twice, so no output has its centroid in the middle
expect = "fail"
says = ["centroid of out_a is 8000.000 nm off the array centre", "centroid of out_e is 8000.000 nm off the array centre"]

[mirror]
pattern = "D a b c d e a b c d e D"
