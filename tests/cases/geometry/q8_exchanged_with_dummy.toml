# The Q8 unit right of Q1 and the dummy beyond it trade places, so e8 stays wired
# and its centroid moves by one pitch over eight units.
expect = "fail"
says = [
  "centroid of e8 is 837.500 nm off the array centre, past 5 nm",
  "dummy ring position at column 4, row 2 holds an emitter on e8, not on vss",
]
never_says = ["can't be assigned"]

[array]
roles = """
D D D D D
D M M M D
D M S D M
D M M M D
D D D D D
"""
