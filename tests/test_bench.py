"""Figures of the sign-off benches"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from cuyrail import bench, model

ROOT = model.ROOT
BENCHES = ROOT / "benches"

# Loop deck's points per decade
POINTS_PER_DECADE = 40

# Settling bands, 1 % and 2 % of 1.8 V
BAND = 0.018
STARTUP_BAND = 0.036

# Synthetic sample step
SAMPLE = 5e-9

# Step decks' load edge
STEP_START = 5e-6
STEP_RAMP = 10e-9
STEP_STOP = 50e-6

# Start-up deck's ramp
RAMP_END = 10e-6
STARTUP_STOP = 80e-6

# Line deck's run
LINE_STOP = 112e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")


# Written data

def grid(low=1.0, high=1e9):
    """Frequencies at the deck's points per decade."""
    decades = round(math.log10(high / low))
    return np.logspace(math.log10(low), math.log10(high), decades * POINTS_PER_DECADE + 1)


def samples(stop):
    return np.arange(round(stop / SAMPLE) + 1) * SAMPLE


def write_vectors(path, time, *vectors):
    """A wrdata file: the scale before every vector."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.17g")
    return path


def bump(time, centre, height, width=1e-6):
    return height * np.exp(-(((time - centre) / width) ** 2))


def load_step(before, final, tau, stop=STEP_STOP):
    """Control and VOUT of a load step at 5 us, with VOUT settling in one exponential from before to final."""
    time = samples(stop)
    control = np.interp(time, [0, STEP_START, STEP_START + STEP_RAMP, stop], [1e-4, 1e-4, 2.5e-3, 2.5e-3])
    start = time[round(STEP_START / SAMPLE)]
    vout = np.where(time <= start, before, final + (before - final) * np.exp(-(time - start) / tau))
    return time, control, vout, start


def resting_drive(folder, time):
    write_vectors(folder / "drive.txt", time, np.full(len(time), 1e-12), np.full(len(time), -1e-12))


def step_folder(folder, time, control, vout):
    write_vectors(folder / "load.txt", time, control, vout)
    resting_drive(folder, time)
    return folder


def startup_vin(time):
    return np.interp(time, [0, RAMP_END, STARTUP_STOP], [0, 3.3, 3.3])


def startup_folder(folder, time, vout, vin=None):
    write_vectors(folder / "startup.txt", time, startup_vin(time) if vin is None else vin, vout)
    return folder


def line_vin(time):
    return np.interp(time, [0, 10e-6, 11e-6, 61e-6, 62e-6, LINE_STOP], [3.0, 3.0, 3.6, 3.6, 3.0, 3.0])


def line_folder(folder, vout, vin=None):
    time = samples(LINE_STOP)
    write_vectors(folder / "line.txt", time, line_vin(time) if vin is None else vin, vout)
    resting_drive(folder, time)
    return folder


def single_pole(frequency, gain=1e3, pole=100.0):
    return gain / (1 + 1j * frequency / pole)


# Loop figures

def test_single_pole():
    frequency = grid()
    found = bench.loop_figures(frequency, single_pole(frequency))

    # |T| = 1 at p * sqrt(A^2 - 1), where the phase is -atan(sqrt(A^2 - 1))
    root = math.sqrt(1e3**2 - 1)
    ugf = 100.0 * root
    margin = 180.0 - math.degrees(math.atan(root))
    print(f"bench: single pole, UGF {found.ugf:.6g} Hz against {ugf:.6g}, margin {found.phase_margin:.4f} deg")
    assert found.ugf == pytest.approx(ugf, rel=5e-3, abs=0)
    assert found.phase_margin == pytest.approx(margin, rel=5e-3, abs=0)
    assert found.phase_margin == pytest.approx(90.0, rel=5e-3, abs=0)
    assert found.a_dc_db == pytest.approx(60.0, rel=5e-3, abs=0)
    assert found.crossings == 1


def test_two_poles():
    frequency = grid()
    gain, first, second = 1e4, 10.0, 1e5
    found = bench.loop_figures(frequency, gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)))

    # Solve (1 + u / p1^2)(1 + u / p2^2) = A^2 for u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180.0 - math.degrees(math.atan(ugf / first)) - math.degrees(math.atan(ugf / second))
    print(f"bench: two poles, UGF {found.ugf:.6g} Hz against {ugf:.6g}, "
          f"margin {found.phase_margin:.3f} deg against {margin:.3f}")
    assert found.ugf == pytest.approx(ugf, rel=5e-3, abs=0)
    assert found.phase_margin == pytest.approx(margin, rel=5e-3, abs=0)
    assert found.crossings == 1


def test_three_crossings_take_the_least_margin():
    frequency = grid()
    decade = np.log10(frequency)

    # Gain in dB and phase in degrees, both straight in log f between grid points
    level = np.interp(decade, [0, 3, 5, 9], [44.3, -15.7, 24.3, -55.7])
    phase = np.interp(decade, [0, 2, 4, 6, 9], [-10, -100, -150, -120, -210])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    found = bench.loop_figures(frequency, gain)

    # 0 dB at 10^2.215, 10^3.785 and 10^6.215 Hz, with margins 74.625, 35.375 and 53.55 deg
    margins = [180 - 100 - 50 * 0.215 / 2, 180 - 100 - 50 * 1.785 / 2, 180 - 120 - 90 * 0.215 / 3]
    print(f"bench: three crossings, margins {margins}, found {found.phase_margin:.4f} deg at UGF {found.ugf:.6g} Hz")
    assert found.crossings == 3
    assert found.ugf == pytest.approx(10**6.215, rel=1e-9, abs=0)
    assert found.phase_margin == pytest.approx(min(margins), rel=1e-9, abs=0)
    assert found.phase_margin < margins[-1]
    assert found.a_dc_db == pytest.approx(44.3, rel=1e-9, abs=0)


def test_gain_just_above_one_at_the_first_point_is_taken():
    frequency = grid()

    # A pole at 1 Hz divides the gain by sqrt(2) at the first point
    gain = single_pole(frequency, gain=1.001 * math.sqrt(2), pole=1.0)
    found = bench.loop_figures(frequency, gain)
    print(f"bench: gain {abs(gain[0]):.4f} at 1 Hz crosses at {found.ugf:.5g} Hz")
    assert found.crossings == 1
    assert frequency[0] < found.ugf < frequency[1]


def test_gain_just_below_one_at_the_first_point():
    frequency = grid()
    gain = single_pole(frequency, gain=0.999 * math.sqrt(2), pole=1.0)
    print(f"bench: gain {abs(gain[0]):.4f} at 1 Hz")
    with pytest.raises(bench.BenchError, match="below 1 at 1 Hz"):
        bench.loop_figures(frequency, gain)


def last_pole(scale):
    """Pole that puts a gain of 1000 at scale at 1 GHz."""
    return 1e9 / math.sqrt((1e3 / scale) ** 2 - 1)


def test_gain_still_one_at_the_last_point():
    frequency = grid()
    gain = single_pole(frequency, gain=1e3, pole=last_pole(1.001))
    print(f"bench: gain at the last point {abs(gain[-1]):.6f}")
    with pytest.raises(bench.BenchError, match="still 1 or more at 1e\\+09 Hz"):
        bench.loop_figures(frequency, gain)


def test_gain_just_below_one_at_the_last_point_is_taken():
    frequency = grid()
    gain = single_pole(frequency, gain=1e3, pole=last_pole(0.999))
    found = bench.loop_figures(frequency, gain)
    print(f"bench: gain at the last point {abs(gain[-1]):.6f}, UGF {found.ugf:.6g} Hz")
    assert frequency[-2] < found.ugf < frequency[-1]


def test_frequencies_not_rising():
    frequency = grid()
    frequency[100] = frequency[99]
    print("bench: two equal frequencies")
    with pytest.raises(bench.BenchError, match="rising, finite frequencies"):
        bench.loop_figures(frequency, single_pole(frequency))


def test_unequal_lengths():
    frequency = grid()
    print("bench: one gain point short")
    with pytest.raises(bench.BenchError, match="rising, finite frequencies"):
        bench.loop_figures(frequency, single_pole(frequency)[:-1])


@pytest.mark.parametrize("value", [math.nan, 0.0], ids=["nan", "zero"])
def test_gain_not_finite_or_zero(value):
    frequency = grid()
    gain = single_pole(frequency)
    gain[200] = value
    print(f"bench: gain {value} at {frequency[200]:.4g} Hz")
    with pytest.raises(bench.BenchError, match="not finite or is zero"):
        bench.loop_figures(frequency, gain)


def test_nan_frequency():
    frequency = grid()
    gain = single_pole(frequency)
    frequency[300] = math.nan
    print("bench: a NaN frequency")
    with pytest.raises(bench.BenchError):
        bench.loop_figures(frequency, gain)


@pytest.mark.parametrize("angle, refused", [(-90.01, True), (-89.99, False)])
def test_sign_at_the_lowest_frequency(angle, refused):
    frequency = grid()

    # Turn the gain so its first point lies just past or just short of -90 deg
    gain = single_pole(frequency)
    gain = gain * np.exp(1j * (math.radians(angle) - np.angle(gain[0])))
    print(f"bench: first point at {math.degrees(np.angle(gain[0])):.3f} deg, real part {gain[0].real:.4g}")
    if refused:
        with pytest.raises(bench.BenchError, match="not positive at the lowest frequency"):
            bench.loop_figures(frequency, gain)
    else:
        assert bench.loop_figures(frequency, gain).crossings == 1


# Double injection

def injections(gm, rin, ro, cin, co, frequency):
    """Both injections into a unilateral loop, solved by hand.

    A transconductance takes gm * v(s) out of node out, Yin loads node s
    and Yo loads node out, and the probe joins out to s.
    """
    s = 2j * math.pi * frequency
    yin = 1 / rin + s * cin
    yo = 1 / ro + s * co
    total = gm + yin + yo

    # Voltage injection, v(out) - v(s) = 1: KCL at out gives -gm vs - Yo vout - Yin vs = 0
    sense = -yo / total
    out = sense + 1
    voltage_ratio = -out / sense

    # Current injection, 1 A into s with v(out) = v(s) = 1 / (gm + Yin + Yo); the probe carries Yin v - 1
    through = yin / total - 1
    return voltage_ratio, through, gm / (yin + yo)


def test_double_injection_gives_the_return_ratio():
    frequency = grid()
    gm, rin, ro = 2e-3, 5e5, 2e4
    voltage_ratio, through, expected = injections(gm, rin, ro, 1e-12, 1e-10, frequency)
    gain = bench.double_injection(voltage_ratio, through)
    parallel = ro * rin / (ro + rin)
    print(f"bench: double injection at DC {gain[0].real:.6g}, gm (Ro || Rin) {gm * parallel:.6g}")
    assert gain[0].real == pytest.approx(gm * parallel, rel=1e-6, abs=0)
    assert gain == pytest.approx(expected, rel=1e-9, abs=0)

    # Check at DC exactly, where the loop is gm (Ro || Rin)
    voltage_ratio, through, _ = injections(gm, rin, ro, 0.0, 0.0, np.zeros(1))
    dc = bench.double_injection(voltage_ratio, through)
    assert dc[0] == pytest.approx(gm * parallel, rel=1e-9, abs=0)

    # Check that neither injection alone is the loop gain
    assert abs(voltage_ratio[0] / dc[0] - 1) > 1e-3
    assert abs(-through[0] / (1 + through[0]) / dc[0] - 1) > 1e-3


def test_double_injection_of_positive_feedback():
    gm, rin, ro = -2e-5, 5e5, 2e4
    voltage_ratio, through, _ = injections(gm, rin, ro, 0.0, 0.0, np.zeros(1))
    dc = bench.double_injection(voltage_ratio, through)
    print(f"bench: double injection with the sign swapped {dc[0].real:.6g}")
    assert dc[0].real < 0
    assert dc[0] == pytest.approx(gm * ro * rin / (ro + rin), rel=1e-9, abs=0)


# Read columns

def test_read_columns(tmp_path):
    path = tmp_path / "voltage_0.txt"
    path.write_text(" 1 2 1 3\n 2 4 2 5\n")
    print("bench: two rows of four columns")
    assert bench.read_columns(path, 4).shape == (2, 4)


def test_read_columns_wrong_count(tmp_path):
    path = tmp_path / "voltage_0.txt"
    path.write_text(" 1 2 1\n 2 4 2\n")
    print("bench: three columns for four")
    with pytest.raises(bench.BenchError, match="does not hold 4 finite columns"):
        bench.read_columns(path, 4)


def test_read_columns_missing_file(tmp_path):
    print("bench: no file")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_columns(tmp_path / "voltage_0.txt", 4)


def test_read_columns_garbled_line(tmp_path):
    path = tmp_path / "voltage_0.txt"
    path.write_text(" 1 2 1 3\n 2 4 x 5\n 3 6 3 7\n")
    print("bench: a garbled line")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_columns(path, 4)


# Loop bench from its run folder

def loop_folder(folder, frequency, voltage_ratio, through, log="vout_op_v = 1.8\n"):
    write_vectors(folder / "voltage.txt", frequency, voltage_ratio.real, voltage_ratio.imag)
    write_vectors(folder / "current.txt", frequency, through.real, through.imag)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_loop_bench_single_pole(tmp_path):
    frequency = grid()
    gm, rin, ro, cin, co = 2e-3, 5e5, 2e4, 1e-12, 1e-10
    voltage_ratio, through, _ = injections(gm, rin, ro, cin, co, frequency)
    found = bench.figures("loop", loop_folder(tmp_path, frequency, voltage_ratio, through))

    # Single pole by hand
    gain = gm * ro * rin / (ro + rin)
    pole = (1 / rin + 1 / ro) / (2 * math.pi * (cin + co))
    ugf = pole * math.sqrt(gain**2 - 1)
    margin = 180.0 - math.degrees(math.atan(ugf / pole))
    print(f"bench: loop bench {found}, by hand UGF {ugf:.6g} Hz, margin {margin:.3f} deg, "
          f"A_DC {20 * math.log10(gain):.4f} dB")
    assert found["ugf_hz"] == pytest.approx(ugf, rel=5e-3, abs=0)
    assert found["pm_deg"] == pytest.approx(margin, rel=5e-3, abs=0)
    assert found["adc_db"] == pytest.approx(20 * math.log10(gain), rel=1e-6, abs=0)
    assert found["crossings"] == 1


# Regulation before the bench

@pytest.mark.parametrize("offset, refused", [(0.0999, False), (-0.0999, False), (0.1001, True), (-0.1001, True)])
def test_regulation_before_a_step(tmp_path, offset, refused):
    time, control, vout, _ = load_step(1.8 + offset, 1.8 + offset - 0.03, 1e-6)
    folder = step_folder(tmp_path, time, control, vout)
    print(f"bench: VOUT {1.8 + offset:.4f} V before the step")
    if refused:
        with pytest.raises(bench.BenchError, match="not in regulation"):
            bench.figures("step_mpa", folder)
    else:
        assert bench.figures("step_mpa", folder)["deviation_mv"] == pytest.approx(30.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("offset, refused", [(0.0999, False), (-0.0999, False), (0.1001, True), (-0.1001, True)])
def test_regulation_of_the_loop_bench(tmp_path, offset, refused):
    frequency = grid()
    voltage_ratio, through, _ = injections(2e-3, 5e5, 2e4, 1e-12, 1e-10, frequency)
    folder = loop_folder(tmp_path, frequency, voltage_ratio, through, f"vout_op_v = {1.8 + offset:.6g}\n")
    print(f"bench: loop bench at VOUT {1.8 + offset:.4f} V")
    if refused:
        with pytest.raises(bench.BenchError, match="vout_op_v .* not in regulation"):
            bench.figures("loop", folder)
    else:
        assert bench.figures("loop", folder)["crossings"] == 1


@pytest.mark.parametrize("offset, refused", [(0.0999, False), (-0.0999, False), (0.1001, True), (-0.1001, True)])
def test_regulation_before_the_line_steps(tmp_path, offset, refused):
    time = samples(LINE_STOP)
    folder = line_folder(tmp_path, 1.8 + offset + bump(time, 20e-6, 0.005))
    print(f"bench: VOUT {1.8 + offset:.4f} V before the line steps")
    if refused:
        with pytest.raises(bench.BenchError, match="not in regulation"):
            bench.figures("line", folder)
    else:
        assert bench.figures("line", folder)["deviation_mv"] == pytest.approx(5.0, rel=1e-6, abs=0)


# Settling band and the step's final level

def test_step_settles_by_hand(tmp_path):
    tau, height = 1e-6, 0.05
    time, control, vout, start = load_step(1.8, 1.8 - height, tau)
    found = bench.figures("step_mpa", step_folder(tmp_path, time, control, vout))

    # Settling by hand
    settle = tau * math.log(height / BAND)
    print(f"bench: step from {start * 1e6:.3f} us, {found}, settling by hand {settle * 1e6:.5f} us")
    assert found["settled"] == 1
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4, abs=0)
    assert found["deviation_mv"] == pytest.approx(height * 1e3, rel=1e-6, abs=0)


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("margin, inside", [(-1e-5, True), (1e-5, False)], ids=["inside", "outside"])
def test_step_sample_at_the_band(tmp_path, side, margin, inside):
    tau, height = 1e-6, 0.05
    time, control, vout, start = load_step(1.8, 1.8 - height, tau)

    # One sample before the tail
    index = round(12e-6 / SAMPLE)
    vout[index] = 1.8 - height + side * (BAND + margin)
    found = bench.figures("step_mpa", step_folder(tmp_path, time, control, vout))
    print(f"bench: sample {side * (BAND + margin) * 1e3:+.3f} mV from the final level at 12 us, {found}")
    assert found["settled"] == 1
    if inside:
        assert found["settle_us"] == pytest.approx(tau * math.log(height / BAND) * 1e6, rel=1e-4, abs=0)
    else:
        assert (time[index] - start) * 1e6 <= found["settle_us"] <= (time[index + 1] - start) * 1e6


@pytest.mark.parametrize("share, flat", [(0.99, True), (1.01, False)], ids=["under", "over"])
def test_step_tail_flatness(tmp_path, share, flat):
    tau, height = 1e-6, 0.05
    time, control, vout, start = load_step(1.8, 1.8 - height, tau)

    # Drift through the tail
    tail = time[-1] - bench.TAIL_SHARE * (time[-1] - start)
    drift = share * bench.TAIL_FLATNESS * BAND
    rise = np.where(time >= tail, drift * (time - tail) / (time[-1] - tail), 0.0)
    vout = vout + rise
    found = bench.figures("step_mpa", step_folder(tmp_path, time, control, vout))
    print(f"bench: tail moving {drift * 1e3:.4f} mV, {found}")
    if flat:
        # Final level at the tail's mean
        assert found["settled"] == 1
        settle = tau * math.log(height / (BAND + float(np.mean(rise[time >= tail]))))
        assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4, abs=0)
    else:
        assert found["settled"] == 0
        assert found["settle_us"] == pytest.approx((time[-1] - start) * 1e6, rel=1e-9, abs=0)


def test_step_outside_the_band_at_the_end(tmp_path):
    time, control, vout, start = load_step(1.8, 1.75, 1e-6)
    vout[-1] += 1.01 * BAND
    found = bench.figures("step_mpa", step_folder(tmp_path, time, control, vout))
    print(f"bench: last sample outside, {found}")
    assert found["settled"] == 0
    assert found["settle_us"] == pytest.approx((time[-1] - start) * 1e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(0.06, -0.025), (-0.025, 0.06)], ids=["large first", "small first"])
def test_step_takes_the_last_exit(tmp_path, first, second):
    time, control, vout, start = load_step(1.8, 1.75, 0.2e-6)

    # Excursions on both sides
    vout = vout + bump(time, 10e-6, first) + bump(time, 15e-6, second)
    found = bench.figures("step_mpa", step_folder(tmp_path, time, control, vout))

    # Last exit by hand
    settle = 15e-6 + 1e-6 * math.sqrt(math.log(abs(second) / BAND)) - start
    print(f"bench: excursions {first} and {second} V, {found}, by hand {settle * 1e6:.5f} us")
    assert found["settled"] == 1
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4, abs=0)

    # Dip counted from 1.8 V
    assert found["deviation_mv"] == pytest.approx((0.05 + 0.025) * 1e3, rel=1e-6, abs=0)


# Start-up

def test_startup_overshoot_and_settling_from_the_ramp_end(tmp_path):
    time = samples(STARTUP_STOP)
    peak = 0.09
    vout = 1.8 * np.minimum(1, time / 12e-6) + bump(time, 20e-6, peak)
    found = bench.figures("startup", startup_folder(tmp_path, time, vout))

    # Overshoot and settling by hand
    settle = 20e-6 + 1e-6 * math.sqrt(math.log(peak / STARTUP_BAND)) - RAMP_END
    print(f"bench: start-up {found}, settling by hand {settle * 1e6:.5f} us")
    assert found["overshoot_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert found["peak_v"] == pytest.approx(1.89, rel=1e-12, abs=0)
    assert found["settled"] == 1
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4, abs=0)


def test_startup_below_the_target(tmp_path):
    time = samples(STARTUP_STOP)
    vout = 1.79 * np.minimum(1, time / 12e-6)
    found = bench.figures("startup", startup_folder(tmp_path, time, vout))

    # Band entry by hand
    settle = 12e-6 * 1.764 / 1.79 - RAMP_END
    print(f"bench: start-up that stays below 1.8 V, {found}, settling by hand {settle * 1e6:.5f} us")
    assert found["overshoot_pct"] == 0
    assert found["peak_v"] == pytest.approx(1.79, rel=1e-12, abs=0)
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4, abs=0)


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("margin, inside", [(-1e-5, True), (1e-5, False)], ids=["inside", "outside"])
def test_startup_sample_at_the_band(tmp_path, side, margin, inside):
    time = samples(STARTUP_STOP)
    vout = 1.8 * np.minimum(1, time / 12e-6)
    band = STARTUP_BAND
    index = round(50e-6 / SAMPLE)
    vout[index] = 1.8 + side * (band + margin)
    found = bench.figures("startup", startup_folder(tmp_path, time, vout))
    print(f"bench: start-up sample {side * (band + margin) * 1e3:+.3f} mV from 1.8 V at 50 us, {found}")
    assert found["settled"] == 1
    if inside:
        assert found["settle_us"] == pytest.approx((12e-6 * 0.98 - RAMP_END) * 1e6, rel=1e-4, abs=0)
    else:
        assert (time[index] - RAMP_END) * 1e6 <= found["settle_us"] <= (time[index + 1] - RAMP_END) * 1e6
    assert found["overshoot_pct"] == pytest.approx(max(0, side * (band + margin)) / 1.8 * 100, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(0.09, -0.05), (-0.05, 0.09)], ids=["above first", "below first"])
def test_startup_takes_the_last_exit_and_the_highest_peak(tmp_path, first, second):
    time = samples(STARTUP_STOP)
    vout = 1.8 * np.minimum(1, time / 12e-6) + bump(time, 20e-6, first) + bump(time, 40e-6, second)
    found = bench.figures("startup", startup_folder(tmp_path, time, vout))
    settle = 40e-6 + 1e-6 * math.sqrt(math.log(abs(second) / STARTUP_BAND)) - RAMP_END
    print(f"bench: start-up excursions {first} and {second} V, {found}, by hand {settle * 1e6:.5f} us")
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4, abs=0)
    assert found["overshoot_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)


def test_startup_still_outside_at_the_end(tmp_path):
    time = samples(STARTUP_STOP)
    vout = 1.75 * np.minimum(1, time / 12e-6)
    found = bench.figures("startup", startup_folder(tmp_path, time, vout))
    print(f"bench: start-up that ends at 1.75 V, {found}")
    assert found["settled"] == 0
    assert found["settle_us"] == pytest.approx((STARTUP_STOP - RAMP_END) * 1e6, rel=1e-9, abs=0)


# Line

@pytest.mark.parametrize("rise, fall", [(0.008, -0.005), (0.005, -0.008)], ids=["rise larger", "fall larger"])
def test_line_takes_the_larger_deviation(tmp_path, rise, fall):
    time = samples(LINE_STOP)

    # From 1.79 V, so a deviation from 1.8 V is 10 mV off
    vout = 1.79 + bump(time, 20e-6, rise) + bump(time, 70e-6, fall)
    found = bench.figures("line", line_folder(tmp_path, vout))
    print(f"bench: line with rise {rise * 1e3} mV and fall {fall * 1e3} mV, {found}")
    assert found["rise_deviation_mv"] == pytest.approx(abs(rise) * 1e3, rel=1e-6, abs=0)
    assert found["fall_deviation_mv"] == pytest.approx(abs(fall) * 1e3, rel=1e-6, abs=0)
    assert found["deviation_mv"] == pytest.approx(8.0, rel=1e-6, abs=0)


# Rest ripple

# Ripple frequency, whose period is exactly the 5 us window
RIPPLE = 2e5


def ripple(time, amplitude, start=0.0, stop=math.inf):
    """A sine of the ripple frequency between start and stop, zero elsewhere."""
    inside = (time >= start) & (time < stop)
    return np.where(inside, amplitude * np.sin(2 * math.pi * RIPPLE * time), 0.0)


def startup_with_ripple(folder, amplitude):
    time = samples(STARTUP_STOP)
    vout = 1.8 * np.minimum(1, time / 12e-6) + ripple(time, amplitude)
    return startup_folder(folder, time, vout)


def test_rest_ripple_of_a_sine(tmp_path):
    found = bench.figures("startup", startup_with_ripple(tmp_path, 0.6e-3))
    print(f"bench: start-up with a 0.6 mV sine at {RIPPLE / 1e3:g} kHz, {found}, by hand 1.2 mV")
    assert found["rest_ripple_mv"] == pytest.approx(1.2, rel=1e-6, abs=0)


@pytest.mark.parametrize("tau", [2e-6, 10e-6])
def test_rest_ripple_of_an_exponential_tail(tmp_path, tau):
    time, control, vout, start = load_step(1.8, 1.78, tau)
    found = bench.figures("step_mpa", step_folder(tmp_path, time, control, vout))

    # Drop of the 20 mV tail over the last 5 us, from the step at 5 us
    opening, end = STEP_STOP - bench.REST_WINDOW - start, STEP_STOP - start
    drop = 20 * (math.exp(-opening / tau) - math.exp(-end / tau))
    print(f"bench: 20 mV tail of {tau * 1e6:g} us, {found}, by hand {drop:.6g} mV")
    assert found["rest_ripple_mv"] == pytest.approx(drop, rel=1e-3, abs=0)


@pytest.mark.parametrize("amplitude, above", [(0.495e-3, False), (0.505e-3, True)], ids=["0.99 mV", "1.01 mV"])
def test_rest_ripple_printed_near_one_millivolt(tmp_path, capsys, amplitude, above):
    startup_with_ripple(tmp_path, amplitude)
    status = bench.main(["startup", "--dir", str(tmp_path)])
    values = read_printed(capsys.readouterr().out)
    print(f"bench: start-up with {2 * amplitude * 1e3:g} mV peak-to-peak prints {values['rest_ripple_mv']} mV")
    assert status == 0
    assert (values["rest_ripple_mv"] > 1) == above
    assert values["rest_ripple_mv"] == pytest.approx(2 * amplitude * 1e3, rel=1e-5, abs=0)


def test_rest_ripple_window_on_a_coarse_grid():
    # Steps of 0.7 us put the window's start between two samples
    time = np.arange(0, 60e-6, 0.7e-6)
    vout = 1.8 + np.maximum(0, time - 20e-6) * 1e3
    found = bench.rest_ripple(time, vout, [(0.0, 10e-6)], float(time[-1]))
    inside = vout[time >= time[-1] - bench.REST_WINDOW]
    print(f"bench: drift of 1 mV/us on a 0.7 us grid gives {found:.6g} mV, samples alone {np.ptp(inside) * 1e3:.6g} mV")
    assert found == pytest.approx(5.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("hold, judged", [(40e-6, True), (39e-6, False)], ids=["40 us", "39 us"])
def test_rest_ripple_hold_after_the_step(tmp_path, capsys, hold, judged):
    time, control, vout, _ = load_step(1.8, 1.78, 1e-6, STEP_START + STEP_RAMP + hold)
    step_folder(tmp_path, time, control, vout)
    if judged:
        found = bench.figures("step_mpa", tmp_path)
        print(f"bench: run ending {hold * 1e6:g} us after the step, {found}")
        assert found["rest_ripple_mv"] == pytest.approx(0, rel=0, abs=1e-9)
    else:
        refused("step_mpa", tmp_path, "shorter than 40 us, so its rest ripple cannot be judged", capsys)


def test_rest_ripple_hold_between_the_line_edges(tmp_path, capsys):
    # Second edge 39 us after the first
    time = samples(LINE_STOP)
    vin = np.interp(time, [0, 10e-6, 11e-6, 50e-6, 51e-6, LINE_STOP], [3.0, 3.0, 3.6, 3.6, 3.0, 3.0])
    line_folder(tmp_path, np.full_like(time, 1.8), vin)
    refused("line", tmp_path, "hold from 11 to 50 us is shorter than 40 us", capsys)


@pytest.mark.parametrize("first, second", [(0.4e-3, 0.25e-3), (0.25e-3, 0.4e-3)], ids=["first larger", "second larger"])
def test_rest_ripple_takes_the_larger_hold(tmp_path, first, second):
    # Holds from 11 to 61 us and from 62 us to the end
    time = samples(LINE_STOP)
    vout = 1.8 + ripple(time, first, stop=61.5e-6) + ripple(time, second, start=61.5e-6)
    found = bench.figures("line", line_folder(tmp_path, vout))
    print(f"bench: line with {2 * first * 1e3:g} and {2 * second * 1e3:g} mV peak-to-peak, {found}")
    assert found["rest_ripple_mv"] == pytest.approx(2 * max(first, second) * 1e3, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge, counted", [(45e-6, True), (5e-6, False)], ids=["45 us before", "5 us before"])
def test_rest_ripple_before_the_first_edge(edge, counted):
    # Ripple only before the edge, which counts when 40 us or more precede it
    time = samples(edge + 45e-6)
    vout = 1.8 + ripple(time, 0.4e-3, stop=edge)
    found = bench.rest_ripple(time, vout, [(edge, edge + STEP_RAMP)], float(time[-1]))
    print(f"bench: 0.8 mV peak-to-peak in the {edge * 1e6:g} us before the edge gives {found:.6g} mV")
    assert found == pytest.approx(0.8 if counted else 0.0, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("name", ["startup", "line", "step_mpa", "release_mpa"])
def test_rest_ripple_decks_tighten_reltol(name):
    lines = (BENCHES / f"hldo_{name}.sp").read_text().splitlines()
    print(f"bench: hldo_{name}.sp sets reltol 1e-4")
    assert ".options reltol=1e-4" in lines


def waveform_folder(name, folder):
    """A good run folder of the bench, and the path of its waveform file."""
    if name == "startup":
        time = samples(STARTUP_STOP)
        return startup_folder(folder, time, np.full(len(time), 1.8)) / "startup.txt"
    if name == "line":
        return line_folder(folder, np.full(len(samples(LINE_STOP)), 1.8)) / "line.txt"
    time, control, vout = good_step(folder)
    return step_folder(folder, time, control, vout) / "load.txt"


@pytest.mark.parametrize("case", ["missing", "garbled"])
@pytest.mark.parametrize("name", ["startup", "line", "step_mpa"])
def test_rest_ripple_from_a_broken_waveform(tmp_path, capsys, name, case):
    path = waveform_folder(name, tmp_path)
    if case == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[-3] = lines[-3].replace(" ", " ?", 2)
        path.write_text("\n".join(lines) + "\n")
    refused(name, tmp_path, "cannot read", capsys)


# Edges

@pytest.mark.parametrize("times, levels", [
    ([0, 1e-6, 2e-6, 5e-6, 8e-6, 10e-6], [0, 0, 1, 1, 0, 0]),
    ([0, 1e-6, 4e-6, 5e-6, 5.5e-6, 10e-6], [0, 0, -1, -1, 2, 2]),
], ids=["short then long", "long then short"])
def test_two_edges(times, levels):
    time = samples(10e-6)
    found = bench.edges(time, np.interp(time, times, levels))
    print(f"bench: edges {found}")
    assert len(found) == 2
    for (start, end), expected in zip(found, [(times[1], times[2]), (times[3], times[4])]):
        assert (start, end) == pytest.approx(expected, rel=1e-9, abs=0)


# Missing and garbled inputs

def good_step(folder):
    time, control, vout, _ = load_step(1.8, 1.75, 1e-6)
    return time, control, vout


def broken_step(folder, case):
    time, control, vout = good_step(folder)
    path = folder / "load.txt"
    if case == "missing file":
        return
    if case == "garbled line":
        write_vectors(path, time, control, vout)
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace(" ", " x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "ragged line":
        write_vectors(path, time, control, vout)
        lines = path.read_text().splitlines()
        lines[100] = " ".join(lines[100].split()[:3])
        path.write_text("\n".join(lines) + "\n")
    elif case == "six columns":
        write_vectors(path, time, control, vout, vout)
    elif case == "one row":
        write_vectors(path, time[:1], control[:1], vout[:1])
    elif case == "empty file":
        path.write_text("")
    elif case == "nan":
        vout[2000] = math.nan
        write_vectors(path, time, control, vout)
    elif case == "times not rising":
        time[2000], time[2001] = time[2001], time[2000]
        write_vectors(path, time, control, vout)
    elif case == "different time scales":
        rows = np.column_stack([time, control, time * 1.5, vout])
        np.savetxt(path, rows, fmt="%.17g")
    elif case == "stimulus never moves":
        write_vectors(path, time, np.full_like(time, 2.5e-3), vout)


STEP_REFUSALS = {
    "missing file": "cannot read",
    "garbled line": "cannot read",
    "ragged line": "cannot read",
    "six columns": "does not hold 4 finite columns",
    "one row": "does not hold 4 finite columns",
    "empty file": "does not hold 4 finite columns",
    "nan": "does not hold 4 finite columns",
    "times not rising": "times that do not rise",
    "different time scales": "different time scales",
    "stimulus never moves": "never moves",
}


def refused(name, folder, message, capsys):
    """Both BenchError from figures and exit 1 from main with the message on stderr."""
    with pytest.raises(bench.BenchError, match=message):
        bench.figures(name, folder)
    capsys.readouterr()
    status = bench.main([name, "--dir", str(folder)])
    printed = capsys.readouterr()
    print(f"bench: {name} refused with exit {status}: {printed.err.strip()}")
    assert status == 1
    assert printed.out == ""
    assert re.search(message, printed.err)
    assert printed.err.startswith(f"bench: {name}: ")


@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
@pytest.mark.parametrize("case", list(STEP_REFUSALS))
def test_step_refusals(tmp_path, capsys, case):
    broken_step(tmp_path, case)
    refused("release_mpa", tmp_path, STEP_REFUSALS[case], capsys)


@pytest.mark.parametrize("count", [1, 3])
def test_line_edge_count(tmp_path, capsys, count):
    time = samples(LINE_STOP)
    corners = {1: ([0, 10e-6, 11e-6, LINE_STOP], [3.0, 3.0, 3.6, 3.6]),
                3: ([0, 10e-6, 11e-6, 61e-6, 62e-6, 90e-6, 91e-6, LINE_STOP], [3.0, 3.0, 3.6, 3.6, 3.0, 3.0, 3.6, 3.6])}
    vin = np.interp(time, *corners[count])
    line_folder(tmp_path, np.full_like(time, 1.8), vin)
    refused("line", tmp_path, f"has {count} VIN edges, not two", capsys)


def test_startup_two_ramps(tmp_path, capsys):
    time = samples(STARTUP_STOP)
    vin = np.interp(time, [0, 5e-6, 20e-6, 25e-6, STARTUP_STOP], [0, 1.65, 1.65, 3.3, 3.3])
    startup_folder(tmp_path, time, np.full_like(time, 1.8), vin)
    refused("startup", tmp_path, "has 2 VIN ramps, not one", capsys)


def test_loop_without_vout_op(tmp_path, capsys):
    frequency = grid()
    voltage_ratio, through, _ = injections(2e-3, 5e5, 2e4, 1e-12, 1e-10, frequency)
    loop_folder(tmp_path, frequency, voltage_ratio, through, "ea_current_ua = 12.5\n")
    refused("loop", tmp_path, "printed no vout_op_v", capsys)


def test_loop_without_run_log(tmp_path, capsys):
    frequency = grid()
    voltage_ratio, through, _ = injections(2e-3, 5e5, 2e4, 1e-12, 1e-10, frequency)
    loop_folder(tmp_path, frequency, voltage_ratio, through, None)
    refused("loop", tmp_path, "cannot read", capsys)


def test_loop_injections_at_different_frequencies(tmp_path, capsys):
    frequency = grid()
    voltage_ratio, through, _ = injections(2e-3, 5e5, 2e4, 1e-12, 1e-10, frequency)
    loop_folder(tmp_path, frequency, voltage_ratio, through)
    write_vectors(tmp_path / "current.txt", frequency * 1.001, through.real, through.imag)
    refused("loop", tmp_path, "different frequencies", capsys)


def test_loop_garbled_vout_op(tmp_path):
    frequency = grid()
    voltage_ratio, through, _ = injections(2e-3, 5e5, 2e4, 1e-12, 1e-10, frequency)
    loop_folder(tmp_path, frequency, voltage_ratio, through, "vout_op_v = 1.8.0\n")
    print("bench: loop bench with 'vout_op_v = 1.8.0' in its log")
    with pytest.raises(bench.BenchError):
        bench.figures("loop", tmp_path)


def test_unknown_bench(tmp_path, capsys):
    refused("nokit", tmp_path, "no figures for bench 'nokit'", capsys)


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = bench.main(["step_mpa"])
    printed = capsys.readouterr()
    print(f"bench: no folder, exit {status}: {printed.err.strip()}")
    assert status == 2
    assert "give --dir or set SIGNOFF_DIR" in printed.err
    assert printed.out == ""


# Command line

def command(arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT), environment.get("PYTHONPATH", "")]).rstrip(os.pathsep)
    return subprocess.run([sys.executable, "-m", "cuyrail.bench", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def read_printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED_LINE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


@pytest.mark.parametrize("how", ["--dir", "SIGNOFF_DIR"])
def test_command_line(tmp_path, how):
    tau, height = 1e-6, 0.05
    time, control, vout, _ = load_step(1.8, 1.8 - height, tau)
    step_folder(tmp_path, time, control, vout)
    if how == "--dir":
        result = command(["step_mpa", "--dir", str(tmp_path)])
    else:
        result = command(["step_mpa"], tmp_path)
    print(f"bench: command line with {how}, exit {result.returncode}:\n{result.stdout}{result.stderr}")
    assert result.returncode == 0
    values = read_printed(result.stdout)
    assert sorted(values) == ["deviation_mv", "drive_late_switchings", "drive_switchings", "rest_ripple_mv", "settle_us",
                              "settled"]
    assert values["drive_switchings"] == 0
    assert values["rest_ripple_mv"] == 0
    assert values["settle_us"] == pytest.approx(tau * math.log(height / BAND) * 1e6, rel=1e-5, abs=0)
    assert values["deviation_mv"] == pytest.approx(height * 1e3, rel=1e-5, abs=0)
    assert values["settled"] == 1


def test_command_line_refusal(tmp_path):
    result = command(["step_mpa", "--dir", str(tmp_path / "nothing")])
    print(f"bench: command line on a missing folder, exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "bench: step_mpa: cannot read" in result.stderr


# The decks in ngspice, with a stand-in for the regulator

# Source behind a resistor
BEHIND_RESISTOR = """\
.subckt hldo vin vss vout vref ibias bias_ok
xea vin vss standin_drive
videal ideal vss {source}
rout ideal vout {resistance}
cout vout vss {capacitance}
rbias ibias vss 1k
.ends hldo
"""

# Source cut off for 2 us
CUT_OFF = """\
.subckt hldo vin vss vout vref ibias bias_ok
xea vin vss standin_drive
videal ideal vss {source}
vgate gate vss pwl(0 1 5u 1 5.001u 0 7u 0 7.001u 1)
bfeed ideal vout i = v(gate) * (v(ideal) - v(vout)) / {resistance}
cout vout vss {capacitance}
rbias ibias vss 1k
.ends hldo
"""

# Divider from VIN
DIVIDER = """\
.subckt hldo vin vss vout vref ibias bias_ok
xea vin vss standin_drive
rtop vin vout {top}
rbottom vout vss {bottom}
cout vout vss {capacitance}
rbias ibias vss 1k
.ends hldo
"""

# Deck's cload
DECK_LOAD = 100e-12


# The drive's two output devices, held off, where the decks read their currents
DRIVE = """\
.subckt standin_drive vin vss
xmu4 vss vin vin vin sky130_fd_pr__pfet_g5v0d10v5
xmn4 vin vss vss vss sky130_fd_pr__nfet_g5v0d10v5
.ends standin_drive
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b standin_p w=1u l=1u
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b standin_n w=1u l=1u
.ends
.model standin_p pmos level=1 vto=-0.8
.model standin_n nmos level=1 vto=0.8
"""


def simulate(name, standin, folder):
    """A bench deck as the sign-off command renders it, with the stand-in for hldo, run in ngspice."""
    title, _, body = (BENCHES / f"hldo_{name}.sp").read_text().partition("\n")
    assert "set num_threads=1" in body.splitlines()
    deck = "\n".join([title, ".param vdd=3.3", standin, DRIVE, body.replace("$ROOT", str(ROOT))])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^Error", result.stdout + result.stderr, re.M), result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["step_mpa", "release_mpa"])
def test_step_deck_behind_a_resistor(tmp_path, name):
    source, resistance, capacitance = 1.85, 50.0, 20e-9
    folder = simulate(name, BEHIND_RESISTOR.format(source=source, resistance=resistance, capacitance=capacitance),
                      tmp_path)
    found = bench.figures(name, folder)

    # Load sense
    before_load, after_load = (1e-4, 2.5e-3) if name == "step_mpa" else (2.5e-3, 1e-4)
    time, control, vout = bench.waveforms(folder / "load.txt", 2)
    start, _ = bench.edges(time, control)[0]
    before = bench.level_at(time, vout, start)
    assert start == pytest.approx(STEP_START, rel=1e-9, abs=0)
    assert control[0] == pytest.approx(before_load, rel=1e-9, abs=0)
    assert control[-1] == pytest.approx(after_load, rel=1e-9, abs=0)
    assert before == pytest.approx(source - before_load * resistance, rel=1e-6, abs=0)
    assert vout[-1] == pytest.approx(source - after_load * resistance, rel=1e-6, abs=0)

    # A 10 ns ramp delays the exponential by 5 ns
    tau = resistance * (capacitance + DECK_LOAD)
    deviation = 2.4e-3 * resistance
    settle = tau * math.log(deviation / BAND) + STEP_RAMP / 2
    print(f"bench: {name} behind {resistance:g} ohm and {capacitance:g} F, {found}, "
          f"by hand {deviation * 1e3:.4f} mV and {settle * 1e6:.5f} us")
    assert found["settled"] == 1
    assert found["deviation_mv"] == pytest.approx(deviation * 1e3, rel=1e-3, abs=0)
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-2, abs=0)


def test_step_deck_on_the_capacitor_alone(tmp_path):
    source, resistance, capacitance = 1.82, 10.0, 20e-9
    folder = simulate("step_mpa", CUT_OFF.format(source=source, resistance=resistance, capacitance=capacitance),
                      tmp_path)
    found = bench.figures("step_mpa", folder)

    # Capacitor alone, then exponential recovery
    total = capacitance + DECK_LOAD
    drop = 2.5e-3 * 2e-6 / total
    tau = resistance * total
    settle = 2e-6 + tau * math.log((drop - 2.4e-3 * resistance) / BAND)
    print(f"bench: step on the capacitor alone, {found}, by hand {drop * 1e3:.3f} mV and {settle * 1e6:.4f} us")
    assert found["settled"] == 1
    assert found["deviation_mv"] == pytest.approx(drop * 1e3, rel=1e-2, abs=0)
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-2, abs=0)


def test_psrr_deck_of_a_divider(tmp_path):
    top, bottom, capacitance = 100.0, 100.0, 1e-6
    folder = simulate("psrr", DIVIDER.format(top=top, bottom=bottom, capacitance=capacitance), tmp_path)
    values = bench.printed(folder / "run.log")

    # Divider's transfer at 10 kHz
    omega = 2 * math.pi * 1e4
    impedance = 1 / (1 / bottom + 1j * omega * (capacitance + DECK_LOAD))
    psrr = -20 * math.log10(abs(impedance / (top + impedance)))

    # Operating point by hand
    level = 3.3 * bottom / (top + bottom) - 10e-3 * top * bottom / (top + bottom)
    print(f"bench: psrr deck printed {values}, by hand {psrr:.4f} dB and VOUT {level:.4f} V")
    assert values["psrr_10k_db"] == pytest.approx(psrr, rel=1e-3, abs=0)
    assert values["vout_op_v"] == pytest.approx(level, rel=1e-4, abs=0)


def test_line_deck_of_a_divider(tmp_path):
    # VOUT 1.8 V before the edges
    top, bottom, capacitance = 10.0, 180.0 / 11.0, 1e-9
    folder = simulate("line", DIVIDER.format(top=top, bottom=bottom, capacitance=capacitance), tmp_path)
    found = bench.figures("line", folder)

    # Whole edges through the divider
    share = bottom / (top + bottom)
    print(f"bench: line deck of a divider, {found}, by hand {0.6 * share * 1e3:.3f} mV")
    assert found["rise_deviation_mv"] == pytest.approx(0.6 * share * 1e3, rel=1e-3, abs=0)
    assert found["fall_deviation_mv"] == pytest.approx(0.6 * share * 1e3, rel=1e-3, abs=0)
    assert found["deviation_mv"] == pytest.approx(0.6 * share * 1e3, rel=1e-3, abs=0)


# VIN clipped at 1.8 V behind R, with C on VOUT
CLIPPED = """\
.subckt hldo vin vss vout vref ibias bias_ok
xea vin vss standin_drive
bclip clipped vss v = min(v(vin), 1.8)
rout clipped vout {resistance}
cout vout vss {capacitance}
rbias ibias vss 1k
.ends hldo
"""


def test_startup_deck_behind_a_clipped_source(tmp_path):
    resistance, capacitance = 1e3, 5e-9
    folder = simulate("startup", CLIPPED.format(resistance=resistance, capacitance=capacitance), tmp_path)
    found = bench.figures("startup", folder)

    # Ramp lag s tau (1 - exp(-t1 / tau)) at the clip, decaying after it
    tau = resistance * (capacitance + DECK_LOAD)
    slope = 3.3 / RAMP_END
    clip = 1.8 / slope
    lag = slope * tau * (1 - math.exp(-clip / tau))
    settle = clip + tau * math.log(lag / STARTUP_BAND) - RAMP_END
    print(f"bench: start-up deck behind a clipped source, {found}, settling by hand {settle * 1e6:.5f} us")
    assert found["overshoot_pct"] == 0
    assert found["peak_v"] == pytest.approx(1.8, rel=1e-5, abs=0)
    assert found["settled"] == 1
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=1e-2, abs=0)


# Switchings of the drive on V_GA

def pulses(time, spans, level):
    """A current of level inside each (start, end) span and 1 pA outside."""
    current = np.full(len(time), 1e-12)
    for start, end in spans:
        current[(time >= start) & (time < end)] = level
    return current


def drive_folder(folder, up, down, time):
    write_vectors(folder / "drive.txt", time, up, down)
    return folder


@pytest.mark.parametrize("level, counted", [(0.51e-6, True), (0.49e-6, False)])
def test_drive_on_just_past_its_level(tmp_path, level, counted):
    time = samples(20e-6)
    up = pulses(time, [(8e-6, 9e-6)], level)
    found = bench.drive(drive_folder(tmp_path, up, np.zeros(len(time)), time), [(5e-6, 5.01e-6)], time[-1])
    print(f"bench: a pull of {level * 1e6:g} uA after the edge gives {found}")
    assert found["drive_switchings"] == (1 if counted else 0)
    assert found["drive_late_switchings"] == 0


def test_drive_hysteresis_counts_one_pull(tmp_path):
    # Dips to 0.3 uA stay above the off level, so the pull goes on
    time = samples(20e-6)
    up = pulses(time, [(8e-6, 12e-6)], 1e-6)
    up[(time >= 9e-6) & (time < 9.5e-6)] = 0.3e-6
    up[(time >= 10e-6) & (time < 10.5e-6)] = 0.2e-6
    states = bench.drive_states(up, np.zeros(len(time)))
    starts = bench.switch_times(time, up, np.zeros(len(time)))
    print(f"bench: pull with two dips starts at {starts * 1e6} us")
    assert len(starts) == 2
    assert starts[0] == pytest.approx(8e-6, abs=SAMPLE)
    assert starts[1] == pytest.approx(10.5e-6, abs=SAMPLE)
    assert states[round(9.2e-6 / SAMPLE)] == 1
    assert states[round(10.2e-6 / SAMPLE)] == 0


@pytest.mark.parametrize("first, second", [(1, -1), (-1, 1)])
def test_drive_reversal_counts_twice(tmp_path, first, second):
    time = samples(20e-6)
    pull = {1: pulses(time, [(8e-6, 9e-6)], 2e-6), -1: pulses(time, [(9e-6, 10e-6)], 3e-6)}
    up, down = (pull[1], pull[-1]) if first == 1 else (pulses(time, [(9e-6, 10e-6)], 2e-6), pulses(time, [(8e-6, 9e-6)], 3e-6))
    states = bench.drive_states(up, -down)
    print(f"bench: reversal {first} then {second}: states at 8.5 and 9.5 us are "
          f"{states[round(8.5e-6 / SAMPLE)]} and {states[round(9.5e-6 / SAMPLE)]}")
    assert states[round(8.5e-6 / SAMPLE)] == first
    assert states[round(9.5e-6 / SAMPLE)] == second
    assert len(bench.switch_times(time, up, -down)) == 2


@pytest.mark.parametrize("edge, start, late", [(5e-6, 15.1e-6, 1), (5e-6, 14.9e-6, 0), (12e-6, 7.1e-6, 1),
                                               (12e-6, 6.9e-6, 0)])
def test_drive_late_in_a_hold(tmp_path, edge, start, late):
    # Holds end at the edge and at the end of the run (20 us)
    time = samples(20e-6)
    up = pulses(time, [(start, start + 0.5e-6)], 1e-6)
    found = bench.drive(drive_folder(tmp_path, up, np.zeros(len(time)), time), [(edge, edge + 0.01e-6)], time[-1])
    print(f"bench: a pull at {start * 1e6:g} us gives {found}")
    assert found["drive_late_switchings"] == late


def test_drive_holds_between_two_edges(tmp_path):
    time = samples(112e-6)
    up = pulses(time, [(57e-6, 57.5e-6), (100e-6, 100.5e-6)], 1e-6)
    found = bench.drive(drive_folder(tmp_path, up, np.zeros(len(time)), time), [(10e-6, 11e-6), (61e-6, 62e-6)],
                        time[-1])
    print(f"bench: pulls at 57 and 100 us between edges at 10 and 61 us give {found}")
    assert found == {"drive_switchings": 2.0, "drive_late_switchings": 1.0}


def test_drive_missing_or_short(tmp_path):
    time = samples(20e-6)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.drive(tmp_path, [(5e-6, 5.01e-6)], time[-1])
    short = time[time < 10e-6]
    drive_folder(tmp_path, np.zeros(len(short)), np.zeros(len(short)), short)
    with pytest.raises(bench.BenchError, match="do not cover"):
        bench.drive(tmp_path, [(5e-6, 5.01e-6)], time[-1])
    (tmp_path / "drive.txt").write_text("0 1e-9 0 garbled\n")
    with pytest.raises(bench.BenchError):
        bench.drive(tmp_path, [(5e-6, 5.01e-6)], time[-1])
