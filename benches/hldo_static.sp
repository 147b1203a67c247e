hldo static VOUT over the load

* supplies, reference, and the amplifier's reference current and bias_ok (tied to VIN) from the bench until hldo_bias exists
vvin vin 0 {vdd}
vref vref 0 1.2
ibias vin ibias 1u
xdut vin 0 vout vref ibias vin hldo
cload vout 0 100p
iload vout 0 0

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

.control
set num_threads=1

* regulation at zero load
op
echo "vout_op_v = $&v(vout)"

* load from 0 to 50 mA
dc iload 0 50m 0.5m
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
print vout_min_v vout_max_v
.endc
.end
