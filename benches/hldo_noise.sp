hldo output noise at 10 mA

* supplies, reference, and the amplifier's reference current and bias_ok (tied to VIN) from the bench until hldo_bias exists
vvin vin 0 {vdd}
vref vref 0 dc 1.2 ac 0
ibias vin ibias 1u
xdut vin 0 vout vref ibias vin hldo
cload vout 0 100p
iload vout 0 10m

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

.control
set num_threads=1
op
echo "vout_op_v = $&v(vout)"

* integrated from 10 Hz to 100 kHz
noise v(vout) vref dec 40 10 100k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
