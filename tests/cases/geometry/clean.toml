# the built array's placement, with its ring at the set gap
expect = "pass"
says = [
  "units: 25 on a 5 x 5 grid, pitch 6700.0 nm",
  "centroid e1: 1 unit, offset 0.000 nm",
  "centroid e8: 8 units, offset 0.000 nm",
  "dummies: 16 on vss, dummy ring 16 of 16 positions tied off",
  "guard ring: closed, gap 1000 nm",
]

[array]
roles = """
D D D D D
D M M M D
D M S M D
D M M M D
D D D D D
"""
