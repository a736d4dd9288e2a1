expect = "fail"
says = ["dummy ring position at column 0, row 4 is empty", "dummies: 15 on vss"]

[array]
roles = """
. D D D D
D M M M D
D M S M D
D M M M D
D D D D D
"""
