# an inner gb finger 25 nm right: a quarter of it, 6.25 nm, moves gb
expect = "fail"
says = ["centroid of gb is 6.250 nm off the pair centre, past 5 nm", "worst centroid: gb, 6.250 nm, limit 5 nm"]
never_says = ["centroid of ga is"]

[[pair.finger]]
index = 3
dx = 25
