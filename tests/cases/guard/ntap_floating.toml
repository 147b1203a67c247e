# n-tap ring with no label on its net
expect = "is on unnamed, not on vin"
remove = ["tie.ntap"]
