# the dummy below Q1 without its emitter strap
expect = "fail"
says = ["can't be assigned: it is on no labelled net", "dummy ring position at column 2, row 0 holds an emitter on no labelled net"]

[array]
roles = """
D D D D D
D M M M D
D M S M D
D M M M D
D D F D D
"""
