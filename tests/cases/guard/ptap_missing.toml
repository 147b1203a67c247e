# No p-tap ring
expect = "no closed p-tap ring on vss"
remove = ["ring.ptap", "tie.ptap"]
