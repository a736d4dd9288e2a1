# the built pair's pattern, a dummy at each end
expect = "pass"
says = [
  "pair: 8 fingers, gates span 25800 x 4000 nm",
  "centroid ga: 4 fingers, offset 0.000 nm (dx 0.000, dy 0.000)",
  "centroid gb: 4 fingers, offset 0.000 nm (dx 0.000, dy 0.000)",
  "dummies: 2 on vss",
]
never_says = ["FAIL centroid"]

[pair]
pattern = "D A B B A A B B A D"
