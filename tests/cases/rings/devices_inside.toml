# two device diffusions in the core
expect = "pass"
says = ["devices: 2 of 2 diff shapes inside ring vss (p-tap)"]
diff = [[-3000, -2000, -500, 2000], [500, -2000, 3000, 2000]]
