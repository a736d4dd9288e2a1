# the corner dummy at column 0, row 0 with its emitter drawn as a ring around a second emitter
expect = "fail"
says = ["position at column 0, row 0 holds 2 emitters", "dummies: 17 on vss"]

[[array.nested]]
column = 0
row = 0
