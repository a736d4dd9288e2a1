* mos_devices, written by dipper from its cell description
.subckt mos_devices d g s vdd vss
xmn d g s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2
xmp d g s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=3
.ends mos_devices
