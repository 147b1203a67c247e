hldo line step, VIN 3.0 to 3.6 V and back in 1 us at 10 mA

* VIN steps from 3.0 V whatever the corner's supply; the amplifier's reference current comes from the bench until hldo_bias exists
vvin vin 0 pwl(0 3.0 10u 3.0 11u 3.6 61u 3.6 62u 3.0)
vref vref 0 1.2
ibias vin ibias 1u
xdut vin 0 vout vref ibias hldo
cload vout 0 100p
iload vout 0 10m

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

.control
set num_threads=1
tran 5n 112u
wrdata line.txt v(vin) v(vout)
.endc
.end
