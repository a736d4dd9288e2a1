# the 5 x 5 array without its top row of dummies
expect = "fail"
says = ["the emitters form a 5 x 4 grid, not an odd square with a dummy ring", "geometry: FAIL, not checked"]

[array]
roles = """
. . . . .
D M M M D
D M S M D
D M M M D
D D D D D
"""
