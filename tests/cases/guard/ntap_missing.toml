# No n-tap ring
expect = "lie in no closed n-tap ring on vin"
remove = ["ring.ntap", "tie.ntap"]
