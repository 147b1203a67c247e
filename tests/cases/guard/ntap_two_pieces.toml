# n-tap ring drawn as two overlapping halves, closed once merged
expect = "pass"

[ring.ntap]
split = true
