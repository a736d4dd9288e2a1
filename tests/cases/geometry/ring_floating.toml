# the ring's tap without contacts to its li1
expect = "fail"
says = ["guard ring: closed, gap 1000 nm", "guard ring is not on vss: it is on no labelled net"]

[array.ring]
contacts = false
