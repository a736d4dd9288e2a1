# The last ga finger 40 nm longer, 20 nm each side: ga gains 40 of its 8040 nm of length at
# 11900 nm right of the old centre, 40 * 11900 / 8040 = 59.204 nm, and the gates' extent grows
# 20 nm on the right, which moves the pair centre 10 nm: 49.204 nm.
expect = "fail"
says = ["centroid of ga is 49.204 nm off the pair centre, past 5 nm", "centroid gb: 4 fingers, offset 10.000 nm (dx -10.000, dy 0.000)"]

[pair]
pattern = "D A B B A A B B A D"

[[pair.finger]]
index = 8
length = 2040
