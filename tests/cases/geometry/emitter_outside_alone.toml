# one lone emitter outside the guard ring beyond the lower-left corner
expect = "fail"
says = ["the emitters form a 6 x 6 grid, not an odd square with a dummy ring", "geometry: FAIL, not checked"]

[[array.emitter]]
x = -5000
y = -5000
