# one grid step nearer the units than the set gap
expect = "fail"
says = ["guard ring is 995 nm from the unit outline, under the set gap of 1000 nm"]

[array.ring]
gap = 995
