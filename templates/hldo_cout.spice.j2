* hldo_cout: the block's own output capacitance, 5 V nFET gate capacitance with MIM capacitors above it
.subckt hldo_cout vout vss

* gate capacitance, channel and body on vss
{% for k in range(tiles) -%}
XMC{{ k }} vss vout vss vss {{ n }} w={{ mos_width }} l={{ mos_length }} nf={{ mos_fingers }}
{% endfor %}
* MIM capacitors, one above each gate tile
{% for k in range(tiles) -%}
XCC{{ k }} vout vss {{ mim }} w={{ mim_side }} l={{ mim_side }}
{% endfor -%}
.ends hldo_cout
