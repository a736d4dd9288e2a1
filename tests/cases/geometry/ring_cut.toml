# a 1 um slot through the right side of the ring
expect = "fail"
says = ["guard ring is not closed"]

[array.ring]
cut = true
