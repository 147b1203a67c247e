# Listed misses

Cases written here that fail, and weaknesses found by probing or reasoning
that have no passing test yet. A miss here does not fail CI.

| Case | What fails | Reason |
|---|---|---|
| Metal current density at 125 C | The straps and trunks of hldo_pass are sized with the technology LEF's DC density, which is given at Tj 90 C. No figure for 125 C is on this machine, so the ss_hot corner has no checked electromigration margin. | No 125 C rule in the kit's files here. |
| Guard ring contact density | `cuyrail guard` proves each n-tap ring closed and on `vin`, but not how densely the ring is contacted. A ring tied to `vin` at one contact passes. | The check has no rule for tie spacing yet. |
| Device tables between grid lengths | `test_second_simulation_between_lengths` in `tests/test_tables.py`: at the test's bias with L at 0.7 um (nfet) or 1.5 um (pfet), 9 of the 10 device corners miss the 2 % bound against a direct run (run of 2026-12-22). ID is off by up to 4.4 % (pfet at sf) and gds by up to 46 % (pfet at ss_hot). Only the nfet at ss_hot passes. | The binned models of the kit change non-smoothly inside a bin. A probe with the direct deck of `tests/direct.py` over L from 1 to 2 um in 0.05 um steps (pfet, sf, VGS 1.45 V, VDS 2.4 V, VSB 0.6 V) gave gds/ID rising from 0.047 /V at 1 um to 0.49 /V at 1.85 um and falling to 0.045 /V at 2 um, which no interpolation between the bin edges can follow. Sizes should use the grid's lengths. |
| nfet thermal noise in deep triode | The nfet tables have no channel thermal noise at VDS up to 0.7 V and high VGS (701 points at ss_hot to 13398 at ff_cold of 184730), and a lookup there fails. | The BSIM4 thermal noise model in ngspice returns NaN at those points with the kit's parameters. |
| Device tables at the grid's lengths | `tests/accuracy_study.py` (run of 2026-12-22, 341 off-grid bias points at the grid's lengths): gds misses 2 % at 41 points (largest 12.4 %) and thermal noise misses 1 dB at 37 points (largest 5.3 dB). ID and gm are within 2 % everywhere (largest 0.2 % and 0.6 %). | The study does not print where its worst points lie. An earlier comparison on the first tables (design review, T3) found the worst gds errors near the edge of saturation. The study is a score, run by hand, and not a CI gate. |
| Elements the equation model leaves out | The model has no gate-to-drain transcapacitance of the input pair (Cdg, 1.1 pF for the hand sizing's 200/8 um device, a right-half-plane zero near 10 MHz in the first stage), no pole at the second stage's mirror (M10 to M12), no capacitance on the follower's output and no gate-drain capacitance of the second stage, and its noise has no bias cell and no V_ON replica (25 and 13 uVrms at the input in the plan's budget). At tt on the hand sizing its margin at VOUT is 9 degrees above ngspice's at 0.1 mA and 30 degrees above at 50 mA (design review P4). | The device tables do not store Cdg; a new sweep can add it. The search asks the model for 5 degrees more than each row and writes only a sizing that ngspice passes, so the error costs search trials, not a wrong sizing. |
| Model noise above ngspice | The model's output noise at tt and 10 mA is 38 % above ngspice's .noise on the hand sizing (design review P6). | No source of the difference has been found; it errs on the safe side. |
| No ring amplifier | The amplifier has no dead-zone devices M05 to M08 and no CMFB M13 to M20. Its first stage is a differential pair with diode loads into a class-A second stage, and its nonlinear drive is a dead-band drive beside that main path (doc/hldo_ea.md). | The plan allows either form. The ring amplifier was not drawn, so whether it meets the line step is not known. |
| Amplifier bias from the bench | Every re-simulation feeds `ibias` from an ideal current source, so the bias cell's noise, its start-up and its supply dependence are not in any figure. | hldo_bias is not drawn yet. |
| MPA's share above I_hi | `cuyrail model` takes the units on after a slow rise, so MPA carries between I_hi less one unit and I_hi. After a step the count that the controller settles to can leave MPA anywhere in its window, down to I_lo, with a lower gm. No case runs the model at I_lo. | The settled count needs the controller, which is not built yet. |
| Clamps after extraction | `benches/hldo_clamps.spice` names the resistor body nodes of the schematic (`xdut.xfb.xrK.t1`). An extracted divider has other node names, and a diode on a name that is not there lands on a floating node of its own and clamps nothing, so the false DC solutions could return without any message. | The top cell has no layout yet. The layout step must clamp the extracted names or show that the extracted divider needs no clamp. |
| Static sweep between its points | The static bench samples VOUT every 0.5 mA from 0 to 50 mA. A narrow excursion of VOUT between two points would not be seen. | The sweep is a DC transfer curve of a loop that has no such feature in the model; a finer step costs time at 32 mismatch runs. |
| Input pair fault not caught | "Input pair area cut by 16" (`tests/faults/pair_area.patch`) raises the noise to 84.6 uVrms at tt, 95.1 at ss_hot and 76.3 at ff_cold on the schematic, below the 150 uVrms row, so the sign-off run does not catch it. Listed as `hldo:faults:pair_area`. | The as-built pair of 80/2 um is far quieter than the plan's noise budget. The design is not made noisier so that the fault is caught. |
| Line step | `line_step/schematic` (sign-off run of 2026-12-23, locked row): 242 to 262 mV at the five corners against 60 mV. Listed in `signoff/pending`. | VOUT peaks in the first 0.2 to 0.3 us of the edge, before the drive's output node has swung from rest. More than three recorded attempts with this drive missed (the amplifier's guide, Line step and Runs of the rest repair). The supply feedforward of the plan is not built yet. |
| Settling of MPA's own release | `release_mpa_settling/schematic` 2.41 to 4.07 us at the five corners (sign-off run of 2026-12-23), against 2 us. Listed in `signoff/pending`. step_mpa now settles in 0.60 to 0.86 us. | The release rings through three pulls of the drive. Weaker outputs settle it in 1.0 to 1.9 us but raise the start-up overshoot to 10 to 14 % at ff_hot. The runs are in the amplifier's guide (Settling, Runs of the rest repair). |
| Start-up overshoot with seed 2 | `signoff sim signoff/hldo.toml loop startup --seed 2 --corner tt,ss_hot` (run of 2026-12-23, outside CI, on an earlier step of the repair with both thresholds at 1.5 and a 0.5 um pull-down output): 6.7, 6.5 and 6.4 % at ss_hot, VIN 3.6 V, samples 20002, 20004 and 20008, against 5 %. | With the sign-off seed the committed design gives 0.7 to 4.1 % (`startup_overshoot_samples`). The seed-2 draw was not run again on the committed design. |
| Drive leakage at 125 C | The rest bench of the amplifier's guide (At rest): XMN4 carries 28 to 29 nA at balance at sf_hot and 16 to 17 nA at ff_hot, the off-state leakage of its 87/0.75 um device at 125 C. | The margins with samples at ss_hot and sf_hot (55.0 to 59.4 deg) show that it adds no gain, so it stands as a fixed current into V_GA. Longer outputs leak less but slow the drive (line step 456 to 519 mV with both outputs at L 1 um). |
| Static VOUT over mismatch at the hot crossings | `vout_high_hot/schematic` (run of 2026-12-23): 1.8370 V at sf_hot, VIN 3.6 V, sample 1, against 1.836 V. Listed in `signoff/pending`. | The locked static rows run their samples at tt only (highest 1.8281 V). At sf and 125 C the drive's leakage into V_GA puts the balance 5 to 7 mV above VREF at VFB, and the input pair's offset (11 mV sigma at VOUT) adds to it. Not attempted in this repair. |
| Second stage's mirror pole in the equation model | `python3 -m cuyrail model design/hldo.toml --corner tt --iload 0 --bound`: the model's zero-load margin is 74.3, 61.1 and 52.6 deg with one, two and three fingers in the second stage, against 70 to 73, 54 to 58 and 44 to 49 deg from the loop bench at five corners. | The model leaves out the pole of the M10 to M12 mirror (near 690 kHz at tt), so its bound on A1·Gm2 at 45 deg is an upper limit. Adding the node would change every margin that `cuyrail size` relies on, and it was not added in this repair. |
| Drive at 10 uA | `scripts/drive_study.py` (run of 2026-12-23, `doc/drive_study_tables.md`): after a 30 mV step on VFB the drive never reaches 10 uA at any of the five corners (largest 0.57 to 3.22 uA), and at 100 mV it gives 4.1 to 5.3 uA pulling up and 5.3 to 9.6 uA pulling down, against the about 10 uA that the line step needs from the start of its edge. | The drive's current is bounded by the first stage's 2 uA tail times its output ratios, and larger ratios limit-cycle. |
| Drive currents after extraction | The line, step_mpa and release_mpa decks read the drive's currents from `@m.xdut.xea.xmu4.msky130_fd_pr__pfet_g5v0d10v5[id]` and its nFET twin, the schematic's instance names. An extracted hldo_ea has other names, and the decks would stop with an error on the save. | The amplifier has no layout yet. The layout step must name the devices the same way or read the currents another way. |
| bias_ok in the startup bench | The startup bench raises bias_ok at VIN 1.9 V, 0.3 us after the bias current. An earlier bias_ok, while the bias line is still charging, was not run. | hldo_bias is not drawn yet; its own start-up bench must show that bias_ok rises only once the currents are valid. |
| Thermal noise reference of the direct deck | `tests/direct.py` reads the thermal noise from the total output at 10 GHz. At the nfet, tt, L 2 um, VGS 0.987 V, VDS 0.613 V the tables' thermal figure misses it by 4.2 dB at VSB 0.9 V and 9.3 dB at VSB 1.2 V, where VSB is on the grid; read at 10 MHz or 100 MHz, the direct run agrees with the tables within 0.03 dB at VSB 0, 0.6 and 1.2 V. The new body-bias cases therefore judge ID, gm and gds only. | The 10 GHz reading is the deck's, and changing it moves the figures of the existing cases and of the accuracy study, which may explain part of its 37 thermal misses. Not yet changed or rerun. |
| Fast path cases with the measured STC | `python3 -m cuyrail fastpath design/hldo.toml --sweep --jobs 6` (run of 2026-12-23, 8 settings at 150 pF): no setting meets every case, and the written one passes 5 of 72 runs (figures in `design/hldo.toml`). Force steps go on until rvg falls after 15 cycles (64 to 130 ns after the undershoot and walk events), the undershoot case dips by up to 359 mV, the light step dips by up to 486 mV and peaks at up to 2.49 V, and every release at the slow and cell ends reaches 1.98 V or more. Listed under `cuyrail:netlists` in `signoff/pending`. | hldo_stc fires 3.5 to 6.3 ns after its threshold at 10 mV/ns of overdrive and holds its output 10 to 17 ns after the slope ends, so the staircase keeps stepping after the load is met. With the STC's times halved (`--detector-scale 0.5`, run of 2026-12-22 on the amplifier before its repair) the first sweep's setting passed 27 of 72 runs, and with them quartered 5 of 72. Two rule changes were each run once at tt, ss_hot and ff_cold and not taken: ending the event at its second reversal (undershoot case 335 to 799 mV), and arming the force through rvg while VFB is 20 or 40 mV off (steps still past 40 ns in every undershoot, light and walk case). |
| hldo_stc targets | `python3 scripts/stc_latency.py` (run of 2026-12-22, `doc/hldo_stc.md`): latency 3.5 to 6.3 ns at 10 mV/ns of overdrive against about 1.9 ns, release 10 to 17 ns, a hold to about 7 mV/ns instead of 3, a falling threshold of 19.2 mV/ns at ff_cold above 16, and thresholds from 5.1 to 25.7 mV/ns over the crossings and 6.2 to 21.7 mV/ns over 16 samples at tt. The 16 samples ran at tt and 3.3 V only, not at VIN 3.0 and 3.6 V. The release on mismatch samples, a recheck of the crossings after the hold was widened, and a bench of re_stc were not run. | The comparison node slews about 1 V on Cstc times the overdrive, and the sense and threshold currents come from mirrors of opposite types. A variant at 19.7 uA gained little (3.84 and 5.21 ns at tt). |
| Second simulation of the fast path | `tests/test_fastpath_spice.py` puts the model's currents into one capacitor in ngspice and agrees with the model's undershoot within 1.6 to 1.7 %, against a 2 % bound. | The single node leaves out the charge that the feedback node takes through Cm2, which follows VOUT, so a larger Cm2 alone can push the difference past 2 %. |
| Fast path model's simplifications | The compensator moves MPA's current by one unit less a fixed residual wherever MPA sits, which a charge pulse of fixed size does not do at the window's edges. The amplifier's network is linearised at the case's starting load. The drive table and the STC's table are measured at each corner's own supply and used at tt at 3.0 and 3.6 V. V_ON has no settling of its own. No transistor-level load bench holds the model yet. | The drivers, the compensator, the load bench and the controller are not built. |
