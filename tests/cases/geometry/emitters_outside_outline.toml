# lone emitters outside the guard ring beyond the lower-left and upper-right corners
# They add a column and a row on each side, so the emitters still form an odd square,
# a 7 x 7 one on the pitch of the 5 x 5 outline, which also leaves many positions empty.
expect = "fail"
says = [
  "units: 27 on a 7 x 7 grid",
  "an emitter lies outside the unit outline, at column -2, row -2",
  "an emitter lies outside the unit outline, at column 8, row 8",
]

[[array.emitter]]
x = -5000
y = -5000

[[array.emitter]]
x = 38500
y = 38500
