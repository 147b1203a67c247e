* hldo solver clamps on the divider's resistor bodies
* The kit's xhigh_po body turns negative with about 190 V across a segment,
* and Newton steps from a regulated start reach that and settle on false
* solutions. These diodes keep each body node between ground and VIN and
* stay reverse-biased in every real state, so they carry a few attoamperes.
dlow01 0 xdut.xfb.xr0.t1 dclamp
dhigh01 xdut.xfb.xr0.t1 vin dclamp
dlow02 0 xdut.xfb.xr0.t2 dclamp
dhigh02 xdut.xfb.xr0.t2 vin dclamp
dlow11 0 xdut.xfb.xr1.t1 dclamp
dhigh11 xdut.xfb.xr1.t1 vin dclamp
dlow12 0 xdut.xfb.xr1.t2 dclamp
dhigh12 xdut.xfb.xr1.t2 vin dclamp
dlow21 0 xdut.xfb.xr2.t1 dclamp
dhigh21 xdut.xfb.xr2.t1 vin dclamp
dlow22 0 xdut.xfb.xr2.t2 dclamp
dhigh22 xdut.xfb.xr2.t2 vin dclamp
dlow31 0 xdut.xfb.xr3.t1 dclamp
dhigh31 xdut.xfb.xr3.t1 vin dclamp
dlow32 0 xdut.xfb.xr3.t2 dclamp
dhigh32 xdut.xfb.xr3.t2 vin dclamp
dlow41 0 xdut.xfb.xr4.t1 dclamp
dhigh41 xdut.xfb.xr4.t1 vin dclamp
dlow42 0 xdut.xfb.xr4.t2 dclamp
dhigh42 xdut.xfb.xr4.t2 vin dclamp
dlow51 0 xdut.xfb.xr5.t1 dclamp
dhigh51 xdut.xfb.xr5.t1 vin dclamp
dlow52 0 xdut.xfb.xr5.t2 dclamp
dhigh52 xdut.xfb.xr5.t2 vin dclamp
.model dclamp d is=1e-18 n=1
