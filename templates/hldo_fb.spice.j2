* hldo_fb: feedback divider with Cm2 across R1
.subckt hldo_fb vout vfb vss
{% for k in range(segments) -%}
XR{{ k }} {{ nodes[k] }} {{ nodes[k + 1] }} vss {{ resistor }} w={{ width }} l={{ length }}
{% endfor -%}
XCM2 vout vfb {{ mim }} w={{ cm2_side }} l={{ cm2_side }}
.ends hldo_fb
