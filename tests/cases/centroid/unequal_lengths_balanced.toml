# Two fingers twice as long balance the others only when each finger is weighed by its area;
# a plain mean of the finger centres would put ga 2267 nm and gb 1700 nm off.
expect = "pass"
says = [
  "centroid ga: 3 fingers, offset 0.000 nm (dx 0.000, dy 0.000)",
  "centroid gb: 4 fingers, offset 0.000 nm (dx 0.000, dy 0.000)",
]

[pair]
pattern = "D B A B B A B A D"
length = 1000

[[pair.finger]]
index = 2
length = 2000

[[pair.finger]]
index = 6
length = 2000
