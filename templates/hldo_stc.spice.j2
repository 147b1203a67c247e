* hldo_stc: spike-to-time converter
* ibias takes a reference current of 1 uA, which the bench supplies until hldo_bias exists
.subckt hldo_stc vin vss vout ibias re_stc stch stcl

* reference mirrors
XMB ibias ibias vss vss {{ n }} {{ unit }}
XMR pb ibias vss vss {{ n }} {{ unit }}
XMP pb pb vin vin {{ p }} {{ unit }}

* gate bias of the nFET common-gate stage, and the rest level of xh
XMG1 vbn pb vin vin {{ p }} {{ unit }}
XMG2 vbn vbn rn vss {{ n }} {{ gate_n }}
XMG3 rn rn vss vss {{ n }} {{ booster_n }}

* gate bias of the pFET common-gate stage, and the rest level of xl
XMG4 vbp ibias vss vss {{ n }} {{ unit }}
XMG5 rp rp vin vin {{ p }} {{ booster_p }}
XMG6 vbp vbp rp vin {{ p }} {{ gate_p }}

* falling slope: Cstc into a boosted common-gate nFET
XCH vout xh {{ mim }} w={{ capacitor_side }} l={{ capacitor_side }}
XMSH xh ibias vss vss {{ n }} {{ sense_n }}
XM1 yh zh xh vss {{ n }} {{ gate_n }}
XMA1 zh xh vss vss {{ n }} {{ booster_n }}
XMZ1 zh pb vin vin {{ p }} {{ boost_p }}
XRZ1 zh vbn vss {{ resistor }} {{ damping }}

* threshold current into yh, the fire share cut while stch is high
XMTH yh pb vin vin {{ p }} {{ hold_p }}
XMWH fh stch vin vin {{ p }} w=0.42 l=0.5
XMFH yh pb fh vin {{ p }} {{ fire_p }}

* clamp that holds yh above xh while fired, so that xh stays at rest
XMLH vin pb yh vss {{ n }} {{ clamp_n }}

* comparator stage and buffer to stch
XMCH qh yh vin vin {{ p }} {{ stage_p }}
XMKH qh ibias vss vss {{ n }} {{ unit }}
XMBP1 qhb qh vin vin {{ p }} w=0.84 l=0.5
XMBN1 qhb qh vss vss {{ n }} w=0.42 l=0.5
XMBP2 stch qhb vin vin {{ p }} w=1 l=0.5
XMBN2 stch qhb vss vss {{ n }} w=0.42 l=0.5

* rising slope: Cstc into a boosted common-gate pFET
XCL vout xl {{ mim }} w={{ capacitor_side }} l={{ capacitor_side }}
XMSL xl pb vin vin {{ p }} {{ sense_p }}
XM2 yl zl xl vin {{ p }} {{ gate_p }}
XMA2 zl xl vin vin {{ p }} {{ booster_p }}
XMZ2 zl ibias vss vss {{ n }} {{ boost_n }}
XRZ2 zl vbp vss {{ resistor }} {{ damping }}

* threshold current out of yl, the fire share cut while ql is low
XMTL yl ibias vss vss {{ n }} {{ hold_n }}
XMWL fl ql vss vss {{ n }} w=0.42 l=0.5
XMFL yl ibias fl vss {{ n }} {{ fire_n }}

* clamp that holds yl below xl while fired, so that xl stays at rest
XMLL vss vss yl vin {{ p }} {{ clamp_p }}

* comparator stage and inverter to stcl
XMCL ql yl vss vss {{ n }} {{ stage_n }}
XMKL ql pb vin vin {{ p }} {{ unit }}
XMBP3 stcl ql vin vin {{ p }} w=1 l=0.5
XMBN3 stcl ql vss vss {{ n }} w=0.42 l=0.5

* M_RE: re_stc ties both sense nodes to their rest levels for a quick recovery
XMRP reb re_stc vin vin {{ p }} w=0.42 l=0.5
XMRN reb re_stc vss vss {{ n }} w=0.42 l=0.5
XMEH xh re_stc rn vss {{ n }} w=0.42 l=0.5
XMEL xl reb rp vin {{ p }} w=0.42 l=0.5
.ends hldo_stc
