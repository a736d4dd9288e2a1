# a p+ diff with psdm 125 nm past it on every side
expect = "pass"
says = ["psd.5a: 1 p+ diff shape, 0 shortfalls", "nsd.5a: no n+ diff", "psd.5b: no p-tap"]
diff = [[0, 0, 2000, 1000]]
psdm = [[-125, -125, 2125, 1125]]
