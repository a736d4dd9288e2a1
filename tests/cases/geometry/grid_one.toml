# a lone Q8 unit, onto which the e1 wire runs for want of a Q1
expect = "fail"
says = ["the emitters form a 1 x 1 grid, not an odd square with a dummy ring", "geometry: FAIL, not checked"]

[array]
roles = "M"
