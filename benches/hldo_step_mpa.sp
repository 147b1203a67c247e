hldo step of MPA's own load, 0.1 to 2.5 mA in 10 ns with every unit off

* supplies, reference, and the amplifier's reference current and bias_ok (tied to VIN) from the bench until hldo_bias exists
vvin vin 0 {vdd}
vref vref 0 1.2
ibias vin ibias 1u
xdut vin 0 vout vref ibias vin hldo
cload vout 0 100p

* load current set by v(ctrl) in amperes
vctrl ctrl 0 pwl(0 0.1m 5u 0.1m 5.01u 2.5m)
gload vout 0 ctrl 0 1

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

* reltol tightened from ngspice's 1e-3, which allows 1.8 mV of error at VOUT, more than the rest ripple may reach
.options reltol=1e-4

.control
set num_threads=1
* the drive's two output devices, whose currents give its switchings
save v(ctrl) v(vout) @m.xdut.xea.xmu4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xea.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id]
* the run goes on 45 us after the step, so that the settling tail is over before the rest ripple is read
tran 5n 50u
wrdata load.txt v(ctrl) v(vout)
wrdata drive.txt @m.xdut.xea.xmu4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xea.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
