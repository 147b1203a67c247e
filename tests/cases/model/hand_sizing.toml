# Hand sizing of the proportional loop that the model's tests hold figures to

# Pass array, hand sizes
[pass]
length_um = 0.5
finger_um = 10.0
mpa_width_um = 4200.0
unit_width_um = 40.0
units = 30
fingers_per_row = 60

# Error amplifier, every device in fingers of the tables' 10 um width
[ea]
vref_v = 1.2
finger_um = 10.0

# Bias diode MB, fed by the bench until hldo_bias exists, and its mirrors
[ea.bias]
fingers = 1
length_um = 8.0
current_ua = 1.0

[ea.tail]
fingers = 8

# Input pair M01 and M02, each in two halves
[ea.input]
fingers = 20
length_um = 8.0

# Diode loads M03 and M04
[ea.load]
fingers = 2
length_um = 4.0

# Second stage, M09 and M10 mirroring the loads, M11 and M12 on V_GA
[ea.second]
fingers = 1

[ea.second_load]
fingers = 1
length_um = 8.0

# Default pull-up MPU, a narrow long mirror of the reference side's load
[ea.pullup]
width_um = 0.42
length_um = 8.0

# Current buffer behind Cm1: MC1 mirrors a load, MCB sinks, follower MC2 takes the rest
[ea.buffer]
fingers = 1

[ea.buffer_sink]
fingers = 4

[ea.buffer_follower]
fingers = 1
length_um = 1.0

# Follower MC3 from VOUT into Cm3, biased by MC4
[ea.follower]
fingers = 1
length_um = 1.0

[ea.follower_bias]
fingers = 2

# Feedback divider of equal res_xhigh_po segments, R1 from VOUT to VFB
[divider]
width_um = 0.35
segment_length_um = 27.0
r1_segments = 2
r2_segments = 4

# Square MIM capacitors
[compensation]
cm1_side_um = 80.0
cm2_side_um = 66.0
cm3_side_um = 3.0

# MPA's current window and the nominal unit current
[window]
i_lo_ma = 2.5
i_hi_ma = 8.0
unit_ma = 3.5

# Load of the benches
[load]
capacitance_pf = 100.0
