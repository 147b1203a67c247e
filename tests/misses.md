# Listed misses

Cases written here that fail, and weaknesses found by probing or reasoning
that have no passing test yet. A miss here does not fail CI.

| Case | What fails | Reason |
|---|---|---|
| Metal current density at 125 C | The straps and trunks of hldo_pass are sized with the technology LEF's DC density, which is given at Tj 90 C. No figure for 125 C is on this machine, so the ss_hot corner has no checked electromigration margin. | No 125 C rule in the kit's files here. |
| Guard ring contact density | `cuyrail guard` proves each n-tap ring closed and on `vin`, but not how densely the ring is contacted. A ring tied to `vin` at one contact passes. | The check has no rule for tie spacing yet. |
