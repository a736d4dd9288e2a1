# an inner ga finger 15 nm left stays inside the limit
expect = "pass"
says = ["centroid ga: 4 fingers, offset 3.750 nm (dx -3.750, dy 0.000)"]

[[pair.finger]]
index = 5
dx = -15
