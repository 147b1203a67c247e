hldo line step, VIN 3.0 to 3.6 V and back in 1 us at 10 mA

* VIN steps from 3.0 V whatever the corner's supply; the amplifier's reference current and bias_ok (tied to VIN) come from the bench until hldo_bias exists
vvin vin 0 pwl(0 3.0 10u 3.0 11u 3.6 61u 3.6 62u 3.0)
vref vref 0 1.2
ibias vin ibias 1u
xdut vin 0 vout vref ibias vin hldo
cload vout 0 100p
iload vout 0 10m

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

* reltol tightened from ngspice's 1e-3, which allows 1.8 mV of error at VOUT, more than the rest ripple may reach
.options reltol=1e-4

.control
set num_threads=1
* the drive's two output devices, whose currents give its switchings
save v(vin) v(vout) @m.xdut.xea.xmu4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xea.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 112u
wrdata line.txt v(vin) v(vout)
wrdata drive.txt @m.xdut.xea.xmu4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xea.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
