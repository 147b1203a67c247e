hldo start-up, VIN from 0 to the corner's supply in 10 us at zero load

* The amplifier's reference current comes from the bench until hldo_bias
* exists. It stays at zero until VIN passes 1.8 V, the latest that the bias
* cell may start, and reaches its value 50 mV later.
vvin vin 0 pwl(0 0 10u {vdd})
vref vref 0 1.2
bbias vin ibias i = 1u * min(1, max(0, (v(vin) - 1.8) / 0.05))
xdut vin 0 vout vref ibias hldo
cload vout 0 100p

* clamps that keep the solver off the divider's false solutions
.include $ROOT/benches/hldo_clamps.spice

.control
set num_threads=1
tran 5n 80u
wrdata startup.txt v(vin) v(vout)
.endc
.end
