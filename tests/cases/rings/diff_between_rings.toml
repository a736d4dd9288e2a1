# a device in the core and a diffusion in the 1 um between the rings
expect = "fail"
says = ["diff at (5950, 0) nm lies outside the hole of ring vss (p-tap)", "devices: 1 of 2 diff shapes inside ring vss (p-tap)"]
diff = [[-2000, -2000, 2000, 2000], [5800, -200, 6100, 200]]
