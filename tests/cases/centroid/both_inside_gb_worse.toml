expect = "pass"
says = [
  "centroid ga: 4 fingers, offset 2.500 nm",
  "centroid gb: 4 fingers, offset 3.750 nm",
  "worst centroid: gb, 3.750 nm, limit 5 nm",
]

[[pair.finger]]
index = 4
dx = -10

[[pair.finger]]
index = 6
dx = 15
