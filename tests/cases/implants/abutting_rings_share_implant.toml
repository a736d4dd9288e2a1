# two collector rings side by side, as in the PNP array: the taps meet and the implants overlap
expect = "pass"
says = ["psd.5b: 1 p-tap shape, 0 shortfalls"]
tap = [
  [0, 0, 6700, 500], [0, 6200, 6700, 6700], [0, 0, 500, 6700], [6200, 0, 6700, 6700],
  [6700, 0, 13400, 500], [6700, 6200, 13400, 6700], [6700, 0, 7200, 6700], [12900, 0, 13400, 6700],
]
psdm = [
  [-125, -125, 6825, 625], [-125, 6075, 6825, 6825], [-125, -125, 625, 6825], [6075, -125, 6825, 6825],
  [6575, -125, 13525, 625], [6575, 6075, 13525, 6825], [6575, -125, 7325, 6825], [12775, -125, 13525, 6825],
]
