* supply rejection: vref a fixed fraction of vdd through one RC pole
.param fraction=0.002
.param rref=1e6
.param cref=0.5e-9
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
eref share 0 vdd 0 {fraction}
rref share vref {rref}
cref vref 0 {cref}

.control
* bench block psrr
.endc
.end
