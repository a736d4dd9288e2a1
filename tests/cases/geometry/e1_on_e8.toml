# a Q8 unit at the centre puts the e1 wire onto e8
expect = "fail"
says = ["labels e1 and e8 are on one net", "can't be assigned: it is on a net labelled e1 and e8"]

[array]
roles = """
D D D D D
D M M M D
D M M M D
D M M M D
D D D D D
"""
