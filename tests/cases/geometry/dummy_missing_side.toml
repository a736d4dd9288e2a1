expect = "fail"
says = ["dummy ring position at column 4, row 2 is empty"]

[array]
roles = """
D D D D D
D M M M D
D M S M .
D M M M D
D D D D D
"""
