# Listed misses

Cases written here that fail, and weaknesses found by probing or reasoning
that have no passing test yet. A miss here does not fail CI.

| Case | What fails | Reason |
|---|---|---|
| Metal current density at 125 C | The straps and trunks of hldo_pass are sized with the technology LEF's DC density, which is given at Tj 90 C. No figure for 125 C is on this machine, so the ss_hot corner has no checked electromigration margin. | No 125 C rule in the kit's files here. |
| Guard ring contact density | `cuyrail guard` proves each n-tap ring closed and on `vin`, but not how densely the ring is contacted. A ring tied to `vin` at one contact passes. | The check has no rule for tie spacing yet. |
| Device tables between grid lengths | `test_second_simulation_between_lengths` in `tests/test_tables.py`: at the test's bias with L at 0.7 um (nfet) or 1.5 um (pfet), 9 of the 10 device corners miss the 2 % bound against a direct run. ID is off by up to 4.5 % (pfet at sf) and gds by up to 46 % (pfet at ss_hot). Only the nfet at ss_hot passes. | The binned models of the kit change non-smoothly inside a bin. A probe with the direct deck of `tests/direct.py` over L from 1 to 2 um in 0.05 um steps (pfet, sf, VGS 1.45 V, VDS 2.4 V, VSB 0.6 V) gave gds/ID rising from 0.047 /V at 1 um to 0.49 /V at 1.85 um and falling to 0.045 /V at 2 um, which no interpolation between the bin edges can follow. Sizes should use the grid's lengths. |
| nfet thermal noise in deep triode | The nfet tables have no channel thermal noise at VDS up to 0.7 V and high VGS (280 points at ss_hot to 5168 at ff_cold of 71050), and a lookup there fails. | The BSIM4 thermal noise model in ngspice returns NaN at those points with the kit's parameters. |
| Device tables at the grid's lengths | `tests/accuracy_study.py` (run of 2026-12-21, 341 off-grid bias points at the grid's lengths): gds misses 2 % at 41 points (largest 12.3 %), ID at 1 point (2.6 %) and thermal noise misses 1 dB at 37 points (largest 5.3 dB). | The study does not print where its worst points lie. An earlier comparison on the first tables (design review, T3) found the worst gds errors near the edge of saturation. The study is a score, run by hand, and not a CI gate. |
| Elements the equation model leaves out | The model has no gate-to-drain transcapacitance of the input pair (Cdg, 1.1 pF for the hand sizing's 200/8 um device, a right-half-plane zero near 10 MHz in the first stage), no pole at the second stage's mirror (M10 to M12), no capacitance on the follower's output and no gate-drain capacitance of the second stage, and its noise has no bias cell and no V_ON replica (25 and 13 uVrms at the input in the plan's budget). At tt on the hand sizing its margin at VOUT is 9 degrees above ngspice's at 0.1 mA and 30 degrees above at 50 mA (design review P4). | The device tables do not store Cdg; a new sweep can add it. The search asks the model for 5 degrees more than each row and writes only a sizing that ngspice passes, so the error costs search trials, not a wrong sizing. |
| Model noise above ngspice | The model's output noise at tt and 10 mA is 38 % above ngspice's .noise on the hand sizing (design review P6). | No source of the difference has been found; it errs on the safe side. |
| No ring amplifier | The amplifier has no dead-zone devices M05 to M08 and no CMFB M13 to M20. Its first stage is a differential pair with diode loads, whose common mode the loads set, and whose second stage idles at a mirror ratio of the loads' current. | The plan's ring amplifier could not be drawn with an nFET input at VREF = 1.2 V in the time of this step. The pair with diode loads is what the equation model solves and the search sizes. |
| Pull-up of a dead amplifier | The default pull-up MPU is a mirror of the reference side's load. It holds V_GA at VIN while the pair cannot steer, but with no current in the amplifier at all (bias cell off) it is off too, and V_GA floats. No bench runs VIN up from zero yet. | The startup bench of build step 6 and hldo_bias, which sets when the amplifier's current starts. |
| Amplifier bias from the bench | Every re-simulation feeds `ibias` from an ideal current source, so the bias cell's noise, its start-up and its supply dependence are not in any figure. | hldo_bias is not drawn yet. |
| MPA's share above I_hi | `cuyrail model` takes the units on after a slow rise, so MPA carries between I_hi less one unit and I_hi. After a step the count that the controller settles to can leave MPA anywhere in its window, down to I_lo, with a lower gm. No case runs the model at I_lo. | The settled count needs the controller, which is not built yet. |
