expect = "fail"
says = ["diff at (10000, 0) nm lies outside the hole of ring vss (p-tap)"]
diff = [[9500, -500, 10500, 500]]
