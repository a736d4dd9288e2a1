# a 4 x 4 array, which has no centre position
expect = "fail"
says = ["the emitters form a 4 x 4 grid, not an odd square with a dummy ring", "geometry: FAIL, not checked"]

[array]
roles = """
D D D D
D M S D
D M M D
D D D D
"""
