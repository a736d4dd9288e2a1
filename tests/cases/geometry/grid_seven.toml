# a 7 x 7 array, whose core keeps dummies around the eight Q8 units
expect = "pass"
says = ["units: 49 on a 7 x 7 grid", "dummies: 40 on vss, dummy ring 24 of 24 positions tied off"]

[array]
roles = """
D D D D D D D
D D D D D D D
D D M M M D D
D D M S M D D
D D M M M D D
D D D D D D D
D D D D D D D
"""
