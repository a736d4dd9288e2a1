expect = "fail"
says = ["can't be assigned: its drain is on no labelled net and reaches no other finger"]

[mirror]
cascode = false

[[mirror.finger]]
index = 7
open = true
