expect = "pass"
says = [
  "centroid ga: 4 fingers, offset 3.750 nm",
  "centroid gb: 4 fingers, offset 2.500 nm",
  "worst centroid: ga, 3.750 nm, limit 5 nm",
]

[[pair.finger]]
index = 4
dx = 15

[[pair.finger]]
index = 6
dx = -10
