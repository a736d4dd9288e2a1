# an inner ga finger 25 nm left
expect = "fail"
says = ["centroid of ga is 6.250 nm off the pair centre, past 5 nm", "centroid ga: 4 fingers, offset 6.250 nm (dx -6.250, dy 0.000)"]
never_says = ["centroid of gb is"]

[[pair.finger]]
index = 5
dx = -25
