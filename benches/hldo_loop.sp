hldo loop gain by double injection at VOUT

* supplies, reference, and the amplifier's reference current and bias_ok (tied to VIN) from the bench until hldo_bias exists
vvin vin 0 {vdd}
vref vref 0 dc 1.2 ac 0
ibias vin ibias 1u
xdut vin 0 vout vref ibias vin vsense hldo_open
cload vout 0 100p
iload vout 0 {iload}

* probe in the feedback path
vprobe vout vsense dc 0 ac 0
iprobe 0 vsense dc 0 ac 0

.csparam load_current = {iload}

* regulated start, and clamps that keep the solver off the divider's false solutions
.nodeset v(vout)=1.8 v(vsense)=1.8 v(xdut.vfb)=1.2
.include $ROOT/benches/hldo_clamps.spice

.control
set num_threads=1
op
echo "vout_op_v = $&v(vout)"

* the amplifier's supply: VIN's current less the bench's reference, the load and the divider through the probe
let ea_current_ua = (-i(vvin) - 1u - load_current - i(vprobe)) * 1e6
print ea_current_ua

* voltage injection
alter @vprobe[acmag] = 1
ac dec 40 1 1g
let ratio = -v(vout) / v(vsense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata voltage.txt ratio_re ratio_im

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let through_re = real(i(vprobe))
let through_im = imag(i(vprobe))
wrdata current.txt through_re through_im
.endc
.end
