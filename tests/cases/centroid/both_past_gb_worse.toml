expect = "fail"
says = [
  "centroid of ga is 7.500 nm off the pair centre, past 5 nm",
  "centroid of gb is 10.000 nm off the pair centre, past 5 nm",
  "worst centroid: gb, 10.000 nm, limit 5 nm",
]

[[pair.finger]]
index = 4
dx = 30

[[pair.finger]]
index = 3
dx = 40
