# p-tap ring tied to the input supply
expect = "is on vin, not on vss"

[tie.ptap]
label = "vin"
