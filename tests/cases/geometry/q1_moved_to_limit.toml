# Q1 alone, one grid step down
expect = "pass"
says = ["centroid e1: 1 unit, offset 5.000 nm (dx 0.000, dy -5.000)"]

[[array.move]]
column = 2
row = 2
dy = -5
