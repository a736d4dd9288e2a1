# the clean cell, with the outer ring given first
expect = "fail"
says = ["ring vdd (n-tap) does not lie inside the hole of ring vss (p-tap)"]
options = ["--cell", "dt_guard_ring", "--ring", "vdd:n", "--ring", "vss:p"]
