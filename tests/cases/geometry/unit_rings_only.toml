# The units' collector rings abut into a closed contour, which must not pass for the
# array's ring. The ring's li1 stays, so vss still reaches every unit.
expect = "fail"
says = ["guard ring missing"]
never_says = ["dummy ring position"]

[array.ring]
draw = false
