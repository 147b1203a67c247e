# p-tap ring open by one database unit
expect = "no closed p-tap ring on vss"

[ring.ptap]
gap = 0.001
