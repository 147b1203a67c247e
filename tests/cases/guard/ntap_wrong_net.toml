# n-tap ring tied to the output instead of the input supply
expect = "is on vout, not on vin"

[tie.ntap]
label = "vout"
