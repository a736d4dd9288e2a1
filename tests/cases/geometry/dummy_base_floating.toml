# a dummy whose emitter is on vss through its own ring but whose base ring is cut off
expect = "fail"
says = ["dummy at column 0, row 0 has its base on no labelled net, not on vss"]

[array]
roles = """
D D D D D
D M M M D
D M S M D
D M M M D
B D D D D
"""
