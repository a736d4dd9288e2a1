* loop whose gain stays above 0 dB up to the end of the sweep
.param gain=1000
.param rcore=1e3
.param ccore=1.5915494e-13
.param gout=1e-3
.param rout=1e3
.param cout=5.9e-14
.param cgate=1e-13
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vinj gbus gl dc 0 ac 0
iinj 0 gl dc 0 ac 0
cgate gbus 0 {cgate}

* core stand-in: inverting gain and the first pole
ecore core 0 gbus 0 {-gain}
rcore core vb {rcore}
ccore vb 0 {ccore}
vva va 0 0
xop vdd 0 vb va gl dt_opamp

* op-amp stand-in: unit gain into the gate line, whose own RC sets the second pole with the bus
.subckt dt_opamp vdd vss inp inn out
vtail tail vss 0
ediff x tail inp inn 1
gout vss out x tail {gout}
rout out vss {rout}
cout out vss {cout}
.ends dt_opamp

.control
* bench block loop_gain
.endc
.end
