{% set open = true %}{% include "hldo.spice.j2" %}
