# a guard ring at 1.5 um from the units drawn first, then a second one at 4 um
expect = "pass"
says = ["guard ring: closed, gap 1500 nm"]
never_says = ["gap 4000 nm"]

[[array.ring]]
gap = 1500

[[array.ring]]
gap = 4000
