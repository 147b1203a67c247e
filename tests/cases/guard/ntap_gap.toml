# n-tap ring open by one database unit, the least gap there is
expect = "lie in no closed n-tap ring on vin"

[ring.ntap]
gap = 0.001
