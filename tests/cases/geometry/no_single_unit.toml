# Q1 drawn as a dummy leaves e1 on its wire with no unit
expect = "fail"
says = ["e1 has no unit"]

[array]
roles = """
D D D D D
D M M M D
D M D M D
D M M M D
D D D D D
"""
