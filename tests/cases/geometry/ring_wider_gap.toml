expect = "pass"
says = ["guard ring: closed, gap 2000 nm"]

[array.ring]
gap = 2000
