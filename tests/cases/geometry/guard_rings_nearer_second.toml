# a guard ring at 4 um from the units drawn first, then a second one at 1.5 um
# Nested rings reach the check innermost first whatever the order they are drawn in.
expect = "pass"
says = ["guard ring: closed, gap 1500 nm"]
never_says = ["gap 4000 nm"]

[[array.ring]]
gap = 4000

[[array.ring]]
gap = 1500
