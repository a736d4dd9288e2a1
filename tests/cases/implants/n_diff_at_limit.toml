# an n+ diff with nsdm 125 nm past it on every side
expect = "pass"
says = ["nsd.5a: 1 n+ diff shape, 0 shortfalls"]
diff = [[0, 0, 2000, 1000]]
nsdm = [[-125, -125, 2125, 1125]]
