# an out_d cascode whose output strip never reaches the out_d bus
expect = "fail"
says = ["can't be assigned: its drain reaches no labelled net through the finger at", "centroid out_d: 1 finger"]

[[mirror.finger]]
index = 4
open = true
