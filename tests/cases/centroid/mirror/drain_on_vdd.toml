# an out_d finger whose drain is joined to the vdd bus
expect = "fail"
says = ["can't be assigned: both its strips are on vdd", "centroid out_d: 1 finger"]

[[mirror.finger]]
index = 4
drain_to_vdd = true
