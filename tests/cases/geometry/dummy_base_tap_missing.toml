# the corner dummy at column 4, row 0 drawn without its base tap
expect = "fail"
says = ["dummy at column 4, row 0 has no base tap", "dummy ring 15 of 16 positions tied off"]

[array]
roles = """
D D D D D
D M M M D
D M S M D
D M M M D
D D D D N
"""
