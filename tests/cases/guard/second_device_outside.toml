# A second pfet in the well but outside the n-tap ring
expect = "1 of 2 pass gates lie in no closed n-tap ring on vin"

[shape.diff2]
layer = "diff"
box = [-2.9, 8.4, -2.4, 8.9]

[shape.psdm2]
layer = "psdm"
box = [-2.95, 8.35, -2.35, 8.95]

[shape.poly2]
layer = "poly"
box = [-2.7, 8.3, -2.6, 9.0]
