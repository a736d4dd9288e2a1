# a Q8 pair left out leaves both centroids on the centre and two empty positions
expect = "fail"
says = ["position at column 1, row 2 is empty", "position at column 3, row 2 is empty", "centroid e8: 6 units, offset 0.000 nm"]

[array]
roles = """
D D D D D
D M M M D
D . S . D
D M M M D
D D D D D
"""
