hldo start-up, VIN from 0 to the corner's supply in 10 us at zero load

* The amplifier's reference current and bias_ok come from the bench until
* hldo_bias exists. The current stays at zero until VIN passes 1.8 V, the
* latest that the bias cell may start, and reaches its value 50 mV later.
* bias_ok rises at VIN 1.9 V, 0.3 us after the current, and the bias cell
* must raise it no later.
vvin vin 0 pwl(0 0 10u {vdd})
vref vref 0 1.2
bbias vin ibias i = 1u * min(1, max(0, (v(vin) - 1.8) / 0.05))
bbok bias_ok 0 v = v(vin) * min(1, max(0, (v(vin) - 1.9) / 0.05))
xdut vin 0 vout vref ibias bias_ok hldo
cload vout 0 100p

* clamps that keep the solver off the divider's false solutions
.include $ROOT/benches/hldo_clamps.spice

* reltol tightened from ngspice's 1e-3, which allows 1.8 mV of error at VOUT, more than the rest ripple may reach
.options reltol=1e-4

.control
set num_threads=1
tran 5n 80u
wrdata startup.txt v(vin) v(vout)
.endc
.end
