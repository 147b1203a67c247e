{% if open -%}
* hldo_open: hldo with the amplifier and the divider on a sense port of their own, so that a bench can open the loop at VOUT
.subckt hldo_open vin vss vout vref ibias bias_ok vsense
{% set sense = "vsense" -%}
{% else -%}
* hldo: the regulator as built, with every unit's gate held at VIN until the drivers exist
* ibias and bias_ok take the amplifier's reference current and its valid flag, which the bench supplies until hldo_bias exists
.subckt hldo vin vss vout vref ibias bias_ok
{% set sense = "vout" -%}
{% endif -%}
XEA vin vss vref vfb {{ sense }} ga ibias bias_ok hldo_ea
XFB {{ sense }} vfb vss hldo_fb
XPASS vin vout vss ga{% for k in range(units) %} vin{% endfor %} hldo_pass
XCOUT vout vss hldo_cout
.ends {{ "hldo_open" if open else "hldo" }}
