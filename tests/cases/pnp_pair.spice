* pnp_pair, written by dipper from its cell description
.subckt pnp_pair e vss
xqa vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xqdummy vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_pair
