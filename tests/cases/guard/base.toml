# Guard case base: one pfet in an n-tap ring on vin, inside a p-tap ring on vss

[shape.nwell]
layer = "nwell"
box = [-3.0, -3.0, 7.0, 9.0]

[shape.diff]
layer = "diff"
box = [0.0, 0.0, 4.0, 6.0]

[shape.psdm]
layer = "psdm"
box = [-0.2, -0.2, 4.2, 6.2]

[shape.poly]
layer = "poly"
box = [1.75, -0.5, 2.25, 6.5]

[ring.ntap]
layers = ["tap", "nsdm"]
box = [-2.0, -2.0, 6.0, 8.0]
width = 0.3

[ring.ptap]
layers = ["tap", "psdm"]
box = [-5.0, -5.0, 9.0, 11.0]
width = 0.3

[tie.ntap]
at = [-1.85, 3.0]
label = "vin"

[tie.ptap]
at = [-4.85, 3.0]
label = "vss"
