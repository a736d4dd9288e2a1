* two-pole loop of the nominal case with its sign turned, so positive feedback
.param gain=-1000
.param rcore=1e6
.param ccore=1.5915494e-9
.param rpole=1e6
.param cpole=0.53051648e-12
.param cgate=2.2e-12
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vinj gbus gl dc 0 ac 0
cgate gbus 0 {cgate}

* core stand-in: inverting gain and the first pole
ecore core 0 gbus 0 {-gain}
rcore core vb {rcore}
ccore vb 0 {ccore}
vva va 0 0
xop vdd 0 vb va gl dt_opamp

* op-amp stand-in: unity gain and the second pole
.subckt dt_opamp vdd vss inp inn out
vtail tail vss 0
ediff x tail inp inn 1
rpole x pole {rpole}
cpole pole vss {cpole}
eout out vss pole vss 1
.ends dt_opamp

.control
* bench block loop_gain
.endc
.end
