hldo headroom, VIN lowered slowly from the corner's supply to 1.7 V

* The sizing's re-simulation runs this deck for the VIN at which VOUT
* leaves regulation. A ramp from the regulated state replaces a DC sweep,
* because operating points at low VIN can land on the divider's false
* solutions. The amplifier's reference current and bias_ok come from the bench until
* hldo_bias exists.
vvin vin 0 pwl(0 {vdd} 50u {vdd} 20.05m 1.7)
vref vref 0 1.2
ibias vin ibias 1u
xdut vin 0 vout vref ibias vin hldo
cload vout 0 100p
iload vout 0 {iload}

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

.control
set num_threads=1
tran 50u 20.05m 0 50u
wrdata headroom.txt v(vin) v(vout) v(xdut.vfb)
.endc
.end
