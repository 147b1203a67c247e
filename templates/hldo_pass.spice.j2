* hldo_pass: analog pass MPA and {{ units }} unit devices
.subckt hldo_pass vin vout vss ga{% for k in range(units) %} g{{ k }}{% endfor %}

* analog pass
XMPA vout ga vin vin sky130_fd_pr__pfet_g5v0d10v5 w={{ mpa_width }} l={{ length }} nf={{ mpa_fingers }}

* units, one gate each
{% for k in range(units) -%}
XU{{ k }} vout g{{ k }} vin vin sky130_fd_pr__pfet_g5v0d10v5 w={{ unit_width }} l={{ length }} nf={{ unit_fingers }}
{% endfor -%}
.ends hldo_pass
