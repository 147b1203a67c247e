* hldo_ea: error amplifier of the proportional loop
* ibias takes a reference current of {{ bias_current }} uA, which the bench supplies until hldo_bias exists
* bias_ok is low until the bias is valid, and the drive is held off and V_GA pulled to VIN until it rises
.subckt hldo_ea vin vss vref vfb vout ga ibias bias_ok

* bias diode and the tail
XMB ibias ibias vss vss {{ n }} {{ bias }}
XMT tail ibias vss vss {{ n }} {{ tail }}

* input pair in halves, ABBA with a dummy at each end
XMD1 vss vss vss vss {{ n }} {{ input_half }}
XM01A v1a vfb tail vss {{ n }} {{ input_half }}
XM02A v1b vref tail vss {{ n }} {{ input_half }}
XM02B v1b vref tail vss {{ n }} {{ input_half }}
XM01B v1a vfb tail vss {{ n }} {{ input_half }}
XMD2 vss vss vss vss {{ n }} {{ input_half }}

* diode loads
XM03 v1a v1a vin vin {{ p }} {{ load }}
XM04 v1b v1b vin vin {{ p }} {{ load }}

* second stage, M09 from the feedback side and M11 mirroring M10 from the reference side
XM09 ga v1a vin vin {{ p }} {{ second }}
XM10 n12 v1b vin vin {{ p }} {{ second }}
XM12 n12 n12 vss vss {{ n }} {{ second_load }}
XM11 ga n12 vss vss {{ n }} {{ second_load }}

* default pull-up of V_GA from the reference side, which wins only while the pair cannot steer
XMPU ga v1b vin vin {{ p }} {{ pullup }}

* current buffer behind Cm1, MC1 from the first stage and follower MC2 from VOUT
XMC1 x v1a vin vin {{ p }} {{ buffer }}
XMC2 vin vout x vss {{ n }} {{ buffer_follower }}
XMCB x ibias vss vss {{ n }} {{ buffer_sink }}
XCM1 x ga {{ mim }} w={{ cm1_side }} l={{ cm1_side }}

* follower MC3 and its bias MC4 into Cm3
XMC3 vin vout y vss {{ n }} {{ follower }}
XMC4 y ibias vss vss {{ n }} {{ follower_bias }}
XCM3 y vfb {{ mim }} w={{ cm3_side }} l={{ cm3_side }}

* bleeder at VOUT, which keeps MPA's current up at zero load
XMBL vout ibias vss vss {{ n }} {{ bleeder }}

* dead-band drive: each side mirrors the first stage's branch currents and passes only what
* one branch carries above a threshold times the other, {{ threshold }} pulling up and {{ down_threshold }} pulling down
XMU1 ns v1a vin vin {{ p }} {{ sense }}
XMU5 ns ns vss vss {{ n }} {{ mirror }}
XMU6 u ns vss vss {{ n }} {{ mirror }}
XMU2 u v1b vin vin {{ p }} {{ sense_threshold }}
XMU3 u u vin vin {{ p }} {{ output }}
XMU4 ga u vin vin {{ p }} {{ output_up }}
XMN1 d v1b vin vin {{ p }} {{ sense }}
XMN2 d ns vss vss {{ n }} {{ mirror_threshold }}
XMN3 d d vss vss {{ n }} {{ down_diode }}
XMN4 ga d vss vss {{ n }} {{ output_down }}

* hold while bias_ok is low: both drive sides off, the buffer node at ground and V_GA at VIN
XMIP bias_okb bias_ok vin vin {{ p }} w=0.42 l=1
XMIN bias_okb bias_ok vss vss {{ n }} w=0.42 l=1
XMUS u bias_ok vin vin {{ p }} w=0.42 l=1
XMNS d bias_okb vss vss {{ n }} w=0.42 l=1
XMXS x bias_okb vss vss {{ n }} w=0.42 l=1
XMPO ga bias_ok vin vin {{ p }} w={{ hold_width }} l=0.5
.ends hldo_ea
