expect = "pass"
says = ["ring vss (p-tap): closed, hole 10000 x 10000 nm, width 500 nm", "devices: no diff inside ring vss (p-tap)"]
never_says = ["nested:"]
options = ["--cell", "dt_guard_ring", "--ring", "vss:p"]

[[rings]]
kind = "p"
net = "vss"
