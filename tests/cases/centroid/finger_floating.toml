# an inner ga finger without its head contact to the ga bar
expect = "fail"
says = ["finger at (13600, 2000) nm can't be assigned: its gate is on no labelled net", "centroid ga: 3 fingers"]

[pair]
pattern = "D A B B A F B B A D"
