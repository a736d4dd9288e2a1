* header whose resistor parameters lack the sheet resistance of res_xhigh_po
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include CASE_DIR/no_rs/parameters_res_nom.spice
.option seed=1
.temp 27
.param vdd=1.8
