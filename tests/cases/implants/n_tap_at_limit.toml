# an n-tap in its n-well with nsdm 125 nm past it on every side
expect = "pass"
says = ["nsd.5b: 1 n-tap shape, 0 shortfalls"]
tap = [[0, 0, 2000, 500]]
nsdm = [[-125, -125, 2125, 625]]
nwell = [[-500, -500, 2500, 1000]]
