# plain interleaving leaves each device half a pitch off the centre
expect = "fail"
says = [
  "centroid of ga is 1700.000 nm off the pair centre, past 5 nm",
  "centroid of gb is 1700.000 nm off the pair centre, past 5 nm",
  "centroid ga: 2 fingers, offset 1700.000 nm (dx -1700.000, dy 0.000)",
]

[pair]
pattern = "D A B A B D"
