hldo supply rejection at 10 kHz and 10 mA

* supplies, reference, and the amplifier's reference current and bias_ok (tied to VIN) from the bench until hldo_bias exists
vvin vin 0 dc {vdd} ac 1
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
ac lin 1 10k 10k
let psrr_10k_db = -db(v(vout))
print psrr_10k_db
.endc
.end
