# a p-tap with psdm 125 nm past it on every side
expect = "pass"
says = ["psd.5b: 1 p-tap shape, 0 shortfalls", "psd.5a: no p+ diff"]
tap = [[0, 0, 2000, 500]]
psdm = [[-125, -125, 2125, 625]]
