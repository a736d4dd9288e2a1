# A design point cut short, with a word where the count of segments belongs
ratio = 8
unit_current = 0.0000009477
vref_27 = 0.5874

[[resistor]]
name = "r2"
model = "sky130_fd_pr__res_xhigh_po"
units = four
