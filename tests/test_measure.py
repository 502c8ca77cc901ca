import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import measure

CASES = Path(__file__).resolve().parent / "cases" / "measure"

# LOOP GAIN


def poles(frequency, dc_gain, *corners):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = np.full(s.shape, dc_gain, dtype=complex)
    for corner in corners:
        loop /= 1 + s / (2 * np.pi * corner)
    return loop


def solve(function, low, high):
    # bisection on a log scale for a falling function's zero
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def analytic_margins(dc_gain, *corners):
    magnitude = lambda f: dc_gain / math.prod(math.sqrt(1 + (f / p) ** 2) for p in corners)
    phase = lambda f: -sum(math.degrees(math.atan(f / p)) for p in corners)
    unity = solve(lambda f: magnitude(f) - 1, corners[0], 1e12)
    turn = solve(lambda f: phase(f) + 180, corners[0], 1e12)
    return unity, 180 + phase(unity), -20 * math.log10(magnitude(turn))


FREQUENCY = np.logspace(0, 9, 901)


def test_loop_known_answer():
    figures = measure.loop_figures(FREQUENCY, poles(FREQUENCY, 1000.0, 10e3, 20e6, 100e6))
    unity, margin, gain_margin = analytic_margins(1000.0, 10e3, 20e6, 100e6)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)


def test_loop_margins_track_the_poles():
    near = measure.loop_figures(FREQUENCY, poles(FREQUENCY, 1000.0, 10e3, 10e6, 100e6))
    far = measure.loop_figures(FREQUENCY, poles(FREQUENCY, 1000.0, 10e3, 40e6, 100e6))
    assert near["phase_margin_deg"] < far["phase_margin_deg"] - 10
    assert near["gain_margin_db"] < far["gain_margin_db"] - 1


def test_gain_margin_halves_with_double_gain():
    once = measure.loop_figures(FREQUENCY, poles(FREQUENCY, 1000.0, 10e3, 20e6, 100e6))
    twice = measure.loop_figures(FREQUENCY, poles(FREQUENCY, 2000.0, 10e3, 20e6, 100e6))
    assert once["gain_margin_db"] - twice["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_phase_margin_is_the_worst_crossing():
    # A loop that falls through 0 dB near 1 MHz, rises above it again on a zero
    # pair and falls a last time near 100 MHz, where the margin is smallest.
    frequency = np.logspace(0, 9, 90001)
    s = 2j * np.pi * frequency
    bump = (1 + s / (2 * np.pi * 2e6)) ** 2 / (1 + s / (2 * np.pi * 20e6)) ** 2
    loop = poles(frequency, 1000.0, 1e3, 200e6, 400e6, 800e6) * bump
    magnitude = 20 * np.log10(np.abs(loop))
    crossings = np.flatnonzero(np.diff(np.sign(magnitude)))
    assert crossings.size == 3
    phase = np.degrees(np.unwrap(np.angle(loop)))
    expected = min(180 + phase[k] for k in crossings)
    assert expected == pytest.approx(180 + phase[crossings[-1]])
    assert measure.loop_figures(frequency, loop)["phase_margin_deg"] == pytest.approx(expected, abs=0.2)


def test_loop_rejects_positive_feedback():
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.loop_figures(FREQUENCY, -poles(FREQUENCY, 1000.0, 10e3, 20e6, 100e6))


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError, match="never falls to 0 dB"):
        measure.loop_figures(frequency, poles(frequency, 1000.0, 10e3, 20e6, 100e6))


def test_unstable_loop_has_negative_margins():
    # two close poles and no compensation: the phase reaches -180 deg above 0 dB
    figures = measure.loop_figures(FREQUENCY, poles(FREQUENCY, 1e4, 1e6, 2e6, 3e6))
    assert figures["phase_margin_deg"] < 0
    assert figures["gain_margin_db"] < 0


def test_loop_without_phase_crossing_fails():
    with pytest.raises(measure.MeasureError, match="never reaches -180"):
        measure.loop_figures(FREQUENCY, poles(FREQUENCY, 1000.0, 10e3, 20e6))


# DOUBLE INJECTION


def loaded_loop(frequency, gain=1000.0, input_side=1e-4, output=1e-3, load_cap=1e-12, input_cap=2e-12):
    """Injections at a break between an amplifier's output (y) and its input (x).

    The amplifier drives y from -gain * v(x) through its output conductance, y
    carries a capacitive load, and x loads the break with a resistance and a
    capacitance. Returns the true loop gain and what each injection measures.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g_x = input_side + s * input_cap
    g_load = s * load_cap
    true_loop = gain * output / (output + g_load + g_x)
    # voltage source of 1 between y and x: v(x) = v(y) + 1
    voltage_y = -(gain * output + g_x) / (output * (1 + gain) + g_load + g_x)
    voltage_x = voltage_y + 1
    # unit current into y with the source at zero: the share that flows on into x
    node = 1 / (g_x + g_load + output * (1 + gain))
    current_x = node * g_x
    return true_loop, voltage_x, voltage_y, current_x


def test_double_injection_known_answer():
    true_loop, voltage_x, voltage_y, current_x = loaded_loop(FREQUENCY)
    assert np.allclose(measure.double_injection(voltage_x, voltage_y, current_x), true_loop, rtol=1e-9)


def test_double_injection_sees_the_loading():
    # with heavy loading at x, voltage injection alone overstates the loop gain
    true_loop, voltage_x, voltage_y, current_x = loaded_loop(FREQUENCY, input_side=1e-3)
    by_voltage = -voltage_y / voltage_x
    assert abs(by_voltage[0] / true_loop[0]) > 1.5
    assert measure.double_injection(voltage_x, voltage_y, current_x)[0] == pytest.approx(true_loop[0], rel=1e-9)


def test_double_injection_catches_swapped_current():
    true_loop, voltage_x, voltage_y, current_x = loaded_loop(FREQUENCY, input_side=1e-3)
    swapped = measure.double_injection(voltage_x, voltage_y, 1 - current_x)
    assert abs(swapped[0] / true_loop[0] - 1) > 0.1


def test_double_injection_rejects_a_dead_side():
    true_loop, voltage_x, voltage_y, current_x = loaded_loop(FREQUENCY)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.double_injection(voltage_x, voltage_y, np.zeros_like(current_x))


# CLOSED LOOP


def test_peaking_known_answer():
    # second order with Q = 2 peaks at Q / sqrt(1 - 1 / (4 Q^2))
    quality, natural = 2.0, 10e6
    s = 2j * np.pi * FREQUENCY
    response = 1 / (1 + s / (2 * np.pi * natural * quality) + (s / (2 * np.pi * natural)) ** 2)
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))
    assert measure.peaking_db(FREQUENCY, response) == pytest.approx(expected, abs=0.05)


def test_single_pole_does_not_peak():
    assert measure.peaking_db(FREQUENCY, poles(FREQUENCY, 1.0, 10e6)) == pytest.approx(0, abs=1e-9)


def test_peaking_needs_matching_arrays():
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(FREQUENCY[:-1], poles(FREQUENCY, 1.0, 10e6))


LOOP_FILES = ("loop_voltage.dat", "loop_current.dat", "loop_closed.dat")


def write_loop_files(folder, frequency=FREQUENCY):
    gain = poles(frequency, 1000.0, 10e3, 20e6, 100e6)
    true_loop, voltage_x, voltage_y, current_x = loaded_loop(frequency, gain=gain)
    closed = true_loop / (1 + true_loop)
    columns = {
        "loop_voltage.dat": {"real(vx)": voltage_x.real, "imag(vx)": voltage_x.imag,
                             "real(vy)": voltage_y.real, "imag(vy)": voltage_y.imag},
        "loop_current.dat": {"real(ix)": current_x.real, "imag(ix)": current_x.imag},
        "loop_closed.dat": {"real(out)": closed.real, "imag(out)": closed.imag},
    }
    for name, values in columns.items():
        lines = [" frequency " + " ".join(values)]
        for k, f in enumerate(frequency):
            lines.append(" ".join(f"{v:.15e}" for v in [f] + [column[k] for column in values.values()]))
        (folder / name).write_text("\n".join(lines) + "\n")


def test_loop_bench_reads_its_three_files(tmp_path):
    write_loop_files(tmp_path)
    figures = measure.bench_loop(tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(1000 * 1e-3 / 1.1e-3), abs=0.01)
    assert figures["peaking_db"] >= 0


@pytest.mark.parametrize("missing", LOOP_FILES)
def test_loop_bench_missing_file(tmp_path, missing):
    write_loop_files(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_loop(tmp_path)


def test_loop_bench_mixed_grids(tmp_path):
    write_loop_files(tmp_path)
    shutil.copy(tmp_path / "loop_closed.dat", tmp_path / "keep.dat")
    write_loop_files(tmp_path, FREQUENCY * 1.01)
    shutil.copy(tmp_path / "keep.dat", tmp_path / "loop_closed.dat")
    with pytest.raises(measure.MeasureError, match="grid"):
        measure.bench_loop(tmp_path)


# SETTLING


def exponential_step(start, size, tau, stop=400e-9, step=0.1e-9):
    time = np.arange(0, stop, step)
    value = np.where(time < start, 0.3, 0.3 + size * (1 - np.exp(-(time - start) / tau)))
    return time, value


@pytest.mark.parametrize("size", [0.25, -0.25])
def test_settle_known_answer(size):
    tau = 10e-9
    time, value = exponential_step(50e-9, size, tau)
    settled = measure.settle_time(time, value, 50e-9, time[-1])
    # the final value sits size * exp(-35) short of the asymptote, which is negligible
    expected = tau * math.log(abs(size) / 1e-3)
    assert settled == pytest.approx(expected, rel=0.005)


def test_settle_scales_with_time_constant():
    fast = measure.settle_time(*exponential_step(50e-9, 0.25, 5e-9), 50e-9, 399e-9)
    slow = measure.settle_time(*exponential_step(50e-9, 0.25, 10e-9), 50e-9, 399e-9)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settle_without_step_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.settle_time(time, np.full_like(time, 0.3), 0.1e-6, 0.9e-6)


def test_settle_unsettled_fails():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.3 + 0.01 * np.sin(2 * np.pi * 20e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.1e-6, 0.9e-6)


def test_settle_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.settle_time(time, time, 0.5e-6, 2e-6)


# EDGES AND WORST CASES


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, +1) == [0.5]
    assert measure.crossings(time, value, 0.5, -1) == [2.5]


def test_steps_of_a_pwl():
    time = np.array([0.0, 1.0, 1.001, 2.0, 3.0, 3.001, 4.0])
    value = np.array([0.3, 0.3, 0.55, 0.55, 0.55, 0.3, 0.3])
    assert measure.steps(time, value) == [1.0, 3.0]


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")


# FILES


def test_read_columns():
    data = measure.read_columns(CASES / "two_rows.dat", ["time", "v(out)"])
    assert list(data["v(out)"]) == [0.1, 0.2]


@pytest.mark.parametrize("case, message", [
    ("garbled_word.dat", "could not convert"),
    ("short_row.dat", "values for 2 columns"),
    ("wrong_column.dat", "no column v\\(out\\)"),
    ("not_finite.dat", "not finite"),
    ("one_row.dat", "fewer than two"),
])
def test_read_columns_rejects_garbled_files(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_columns(CASES / case, ["time", "v(out)"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_columns(tmp_path / "none.dat", ["time"])


# FRAME


def synthetic_frame(tmp_path, ready_delay=1.1e-6, tau=10e-9):
    """A frame with known answers: two wakes, two steps, power-down during a third."""
    step = 0.5e-9
    time = np.arange(0, 8e-6, step)
    vdd = np.full_like(time, 1.8)
    pd_high = (time < 0.5e-6) | ((time >= 5.02e-6) & (time < 6e-6))
    pd = np.where(pd_high, 1.8, 0.54)
    refin = np.full_like(time, 0.3)
    refin[(time > 2e-6) & (time <= 3e-6)] = 0.55
    refin[time > 5e-6] = 0.55
    refin[time > 5.5e-6] = 0.3

    target = np.where(pd_high, 0.0, refin)
    refout = np.empty_like(time)
    value = origin = level = begin = 0.0
    for k, t in enumerate(time):
        if target[k] != level:
            origin, level, begin = value, target[k], t
        value = level + (origin - level) * math.exp(-(t - begin) / tau)
        refout[k] = value

    ready = np.zeros_like(time)
    ready[(time >= 0.5e-6 + ready_delay) & (time < 5.02e-6)] = 1.8
    ready[time >= 6e-6 + ready_delay] = 1.8
    kick = np.where((time >= 0.5e-6) & (time < 1.0e-6), 1.8, 0.0)

    lines = [" time v(vdd_pin) v(pd) v(refin_src) v(refout) v(ready) kick"]
    for row in zip(time, vdd, pd, refin, refout, ready, kick):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    (tmp_path / "frame.dat").write_text("\n".join(lines) + "\n")


def test_frame_known_answer(tmp_path):
    synthetic_frame(tmp_path)
    figures = measure.bench_frame(tmp_path)
    assert figures["wake_ns"] == pytest.approx(1100, abs=1)
    assert figures["wake_settle_ns"] == pytest.approx(10 * math.log(300), rel=0.02)
    assert figures["settle_ns"] == pytest.approx(10 * math.log(250), rel=0.02)
    assert figures["ready_error_uv"] < 1
    assert figures["kick_at_ready_mv"] == 0


def test_frame_wake_follows_ready(tmp_path):
    synthetic_frame(tmp_path, ready_delay=1.3e-6)
    assert measure.bench_frame(tmp_path)["wake_ns"] == pytest.approx(1300, abs=1)


def test_frame_early_ready_is_caught(tmp_path):
    # READY before REFOUT settles: the wake is set by REFOUT and READY sees an error
    synthetic_frame(tmp_path, ready_delay=20e-9, tau=10e-9)
    figures = measure.bench_frame(tmp_path)
    assert figures["ready_error_uv"] > 1000
    assert figures["wake_ns"] == pytest.approx(10 * math.log(300), rel=0.02)


def test_frame_slow_wake_is_read_from_refout(tmp_path):
    # READY at 1.1 us, REFOUT within 1 mV 100 ln(300) ns after PD falls
    synthetic_frame(tmp_path, tau=100e-9)
    figures = measure.bench_frame(tmp_path)
    assert figures["wake_settle_ns"] == pytest.approx(100 * math.log(300), rel=0.02)
    assert figures["wake_ns"] == pytest.approx(1100, abs=1)


def test_frame_missing_column(tmp_path):
    shutil.copy(CASES / "frame_no_columns.dat", tmp_path / "frame.dat")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.bench_frame(tmp_path)


# WAKE


def first_order(time, start, level, tau):
    return np.where(time < start, 0.0, level * (1 - np.exp(-(time - start) / tau)))


def synthetic_wake(tmp_path, first_clock_high=True, kicked_tau=(10e-9, 20e-9), held_tau=40e-9):
    """Two wakes from power-down, one at each clock phase, with known settling times.

    kicked_tau holds the kicked time constants of the first and the second wake.
    CLK is high over the first 50 ns of each 100 ns period.
    """
    time = np.arange(0, 3e-6, 0.5e-9)
    vdd = np.full_like(time, 1.8)
    clk = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    first, rise, second = (0.52e-6, 1.52e-6, 2.075e-6) if first_clock_high else (0.575e-6, 1.52e-6, 2.02e-6)
    pd = np.where((time < first) | ((time >= rise) & (time < second)), 1.8, 0.54)

    level = 0.3
    late = time >= rise + 10e-9
    refout = np.where(late, first_order(time, second, level, kicked_tau[1]), first_order(time, first, level, kicked_tau[0]))
    held = np.where(late, first_order(time, second, level, held_tau), first_order(time, first, level, held_tau))
    kick = np.zeros_like(time)
    kick[(time >= first) & (time < first + 300e-9)] = 1.8
    kick[(time >= second) & (time < second + 250e-9)] = 1.8

    lines = [" time v(vdd_pin) v(pd) v(clk) v(refout) v(refout_held) kick"]
    for row in zip(time, vdd, pd, clk, refout, held, kick):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")


def test_wake_known_answer(tmp_path):
    synthetic_wake(tmp_path)
    figures = measure.bench_wake(tmp_path)
    settle = math.log(300)  # 0.3 V to within 1 mV
    assert figures["kicked_wake_ns"] == pytest.approx(20 * settle, rel=0.02)
    assert figures["held_wake_ns"] == pytest.approx(40 * settle, rel=0.02)
    assert figures["speedup_clock_high"] == pytest.approx(4.0, rel=0.02)
    assert figures["speedup_clock_low"] == pytest.approx(2.0, rel=0.02)
    assert figures["kick_speedup"] == pytest.approx(2.0, rel=0.02)
    assert figures["kick_ns_clock_high"] == pytest.approx(300, abs=1)
    assert figures["kick_ns_clock_low"] == pytest.approx(250, abs=1)


def test_wake_kick_length_follows_the_phase(tmp_path):
    synthetic_wake(tmp_path, first_clock_high=False)
    figures = measure.bench_wake(tmp_path)
    assert figures["kick_ns_clock_low"] == pytest.approx(300, abs=1)
    assert figures["kick_ns_clock_high"] == pytest.approx(250, abs=1)


def test_wake_worst_phase_in_either_order(tmp_path):
    synthetic_wake(tmp_path, kicked_tau=(20e-9, 10e-9))
    figures = measure.bench_wake(tmp_path)
    assert figures["speedup_clock_high"] == pytest.approx(2.0, rel=0.02)
    assert figures["speedup_clock_low"] == pytest.approx(4.0, rel=0.02)
    assert figures["kick_speedup"] == pytest.approx(2.0, rel=0.02)


def test_wake_first_phase_low(tmp_path):
    synthetic_wake(tmp_path, first_clock_high=False)
    figures = measure.bench_wake(tmp_path)
    # the 10 ns wake now falls with CLK low
    assert figures["speedup_clock_low"] == pytest.approx(4.0, rel=0.02)
    assert figures["speedup_clock_high"] == pytest.approx(2.0, rel=0.02)


def test_wake_slower_kick_is_below_one(tmp_path):
    synthetic_wake(tmp_path, kicked_tau=(80e-9, 20e-9))
    assert measure.bench_wake(tmp_path)["kick_speedup"] == pytest.approx(0.5, rel=0.02)


def test_wake_needs_both_phases(tmp_path):
    synthetic_wake(tmp_path)
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    header, rows = lines[0], lines[1:]
    # hold CLK high throughout, so both wakes fall with CLK high
    rows = [" ".join(words[:3] + ["1.8"] + words[4:]) for words in (row.split() for row in rows)]
    path.write_text("\n".join([header] + [" " + row for row in rows]) + "\n")
    with pytest.raises(measure.MeasureError, match="one wake at each clock phase"):
        measure.bench_wake(tmp_path)


def test_wake_missing_column(tmp_path):
    shutil.copy(CASES / "frame_no_columns.dat", tmp_path / "wake.dat")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.bench_wake(tmp_path)


# SECOND LEVEL


HG_SCHEDULE = [  # time of the HG or GSEL change, HG, GSEL code
    (1.22e-6, 0, 3), (1.42e-6, 0, 0), (1.52e-6, 1, 0), (1.82e-6, 0, 0), (2.02e-6, 0, 1), (2.12e-6, 1, 1),
    (2.42e-6, 0, 1), (2.62e-6, 0, 2), (2.72e-6, 1, 2), (3.02e-6, 0, 2), (3.22e-6, 0, 3), (3.32e-6, 1, 3),
]
HG_PD = [(0.53e-6, 0), (3.72e-6, 1), (4.05e-6, 0), (5.02e-6, 1), (5.35e-6, 0)]  # time, PD
HG_LATE = [(3.82e-6, 0), (4.52e-6, 1), (5.12e-6, 0), (5.72e-6, 1)]  # time, HG, asleep and late in a wake
HG_END = 6.2e-6


def synthetic_hg(tmp_path, tau=10e-9, slow=None, ready_drop=False, schedule=HG_SCHEDULE, late=HG_LATE,
                 late_tau=(40e-9, 40e-9), late_ready=(2, 2), pdi_lag=20e-9):
    """A wake into 4/8, every HG change, then two wakes with HG rising late, as the hg deck runs them.

    Each change settles with tau from the next CLK edge. slow maps an index of
    the first wake's HG changes onto its own time constant. The late changes
    settle with late_tau, and READY rises late_ready periods after the edge
    that applies each. REFOUT falls to 0 V and READY falls 5 ns after PD rises.
    """
    time = np.arange(0, HG_END, 0.5e-9)
    vdd = np.full_like(time, 1.8)
    clk = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    pd = np.full_like(time, 1.8)
    pdi = np.full_like(time, 1.8)
    for at, value in HG_PD:
        pd[time >= at] = 1.8 * value
        pdi[time >= at + (pdi_lag if value == 0 else 0.0)] = 1.8 * value
    pd = np.where(pd > 0.9, 1.8, 0.54)
    hg = np.full_like(time, 1.8)
    code = np.full_like(time, 3.0)
    for at, level, value in schedule:
        hg[time >= at] = 1.8 * level
        code[time >= at] = value
    for at, level in late:
        hg[time >= at] = 1.8 * level
    gsel1 = np.where(code >= 2, 1.8, 0.0)
    gsel0 = np.where(code % 2 == 1, 1.8, 0.0)

    def edge_after(at):
        return (math.floor(at / 100e-9) + 1) * 100e-9

    refin = 0.4
    refout = first_order(time, 0.53e-6, refin / 2, 40e-9)
    target, changes = refin / 2, 0
    for at, level, value in schedule:
        new = refin * (7 - value) / 8 if level else refin
        if abs(new - target) < 1e-9:
            continue
        constant = (slow or {}).get(changes, tau)
        edge = edge_after(at)
        refout = np.where(time < edge, refout, target + (new - target) * (1 - np.exp(-(time - edge) / constant)))
        target, changes = new, changes + 1
    ready = np.where((time >= 1.1e-6) & (time < 3.72e-6 + 5e-9), 1.8, 0.0)
    if ready_drop:
        ready[(time >= 2.0e-6) & (time < 2.05e-6)] = 0.0

    # the later wakes: REFIN until HG rises, then 4/8 from the edge that applies it
    refout = np.where(time >= 3.72e-6 + 5e-9, 0.0, refout)
    for (wake, stop), (rise, _), constant, periods in zip(((4.05e-6, 5.02e-6), (5.35e-6, HG_END)), late[1::2],
                                                          late_tau, late_ready):
        awake = (time >= wake) & (time < stop + 5e-9)
        edge = edge_after(rise)
        step = refin / 2 * (1 - np.exp(-np.clip(time - edge, 0, None) / constant))
        level = first_order(time, wake, refin, 40e-9) - np.where(time >= edge, step, 0.0)
        refout = np.where(awake, level, refout)
        ready[(time >= edge + periods * 100e-9) & (time < stop + 5e-9)] = 1.8

    lines = [" time v(vdd_pin) v(pd) v(xrefbuf.pdi) v(clk) v(hg) v(gsel1) v(gsel0) v(refout) v(ready)"]
    for row in zip(time, vdd, pd, pdi, clk, hg, gsel1, gsel0, refout, ready):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    (tmp_path / "hg.dat").write_text("\n".join(lines) + "\n")


def test_hg_known_answer(tmp_path):
    synthetic_hg(tmp_path)
    figures = measure.bench_hg(tmp_path)
    assert figures["wake_k"] == 4
    assert figures["wake_ns"] == pytest.approx(570, abs=1)  # READY at 1.1 us
    assert figures["wake_settle_ns"] == pytest.approx(40 * math.log(200), rel=0.02)
    assert figures["ready_drops"] == 0
    # the 4/8 to 8/8 change is 0.2 V, the others 0.05 to 0.2 V
    assert figures["settle_ns_k4_hg_fall"] == pytest.approx(10 * math.log(200), rel=0.02)
    assert figures["settle_ns_k7_hg_rise"] == pytest.approx(10 * math.log(50), rel=0.02)


def test_hg_late_changes_known_answer(tmp_path):
    synthetic_hg(tmp_path)
    figures = measure.bench_hg(tmp_path)
    for name, wake, edge in (("ready_edge", 4.05e-6, 4.6e-6), ("edge_before", 5.35e-6, 5.8e-6)):
        assert figures[f"late_k_{name}"] == 4
        assert figures[f"settle_ns_late_{name}"] == pytest.approx(40 * math.log(200), rel=0.02)
        assert figures[f"change_to_ready_ns_{name}"] == pytest.approx(200, abs=1)
        # 0.2 V less what decays in the two periods before READY
        assert figures[f"ready_error_uv_{name}"] == pytest.approx(0.2 * math.exp(-5) * 1e6, rel=0.02)
        assert figures[f"wake_ns_{name}"] == pytest.approx((edge - wake) * 1e9 + 40 * math.log(200), rel=0.01)
    assert figures["late_wake_ns"] == pytest.approx(figures["wake_ns_ready_edge"])
    assert figures["ready_error_uv"] == pytest.approx(0.2 * math.exp(-5) * 1e6, rel=0.02)
    assert figures["settle_ns"] == pytest.approx(40 * math.log(200), rel=0.02)


def test_hg_ready_on_the_changing_edge(tmp_path):
    synthetic_hg(tmp_path, late_ready=(0, 2))
    figures = measure.bench_hg(tmp_path)
    assert figures["change_to_ready_ns_ready_edge"] == pytest.approx(0, abs=1)
    assert figures["ready_error_uv_ready_edge"] == pytest.approx(0.2e6, rel=0.02)
    assert figures["ready_error_uv"] == figures["ready_error_uv_ready_edge"]


def test_hg_worst_late_wake_either_order(tmp_path):
    synthetic_hg(tmp_path, late_tau=(40e-9, 50e-9))
    later = measure.bench_hg(tmp_path)
    assert later["ready_error_uv"] == pytest.approx(0.2 * math.exp(-200 / 50) * 1e6, rel=0.02)
    assert later["ready_error_uv"] == later["ready_error_uv_edge_before"]
    synthetic_hg(tmp_path, late_tau=(50e-9, 40e-9))
    earlier = measure.bench_hg(tmp_path)
    assert earlier["ready_error_uv"] == earlier["ready_error_uv_ready_edge"]
    assert earlier["ready_error_uv"] == pytest.approx(later["ready_error_uv"], rel=0.02)


def test_hg_late_change_on_the_wrong_edge(tmp_path):
    # HG rises a period early in the first late wake, so its change lands on the fifth edge
    late = [(3.82e-6, 0), (4.42e-6, 1), (5.12e-6, 0), (5.72e-6, 1)]
    synthetic_hg(tmp_path, late=late)
    with pytest.raises(measure.MeasureError, match="lands on edge 5, expected 6"):
        measure.bench_hg(tmp_path)


def test_hg_buffered_pd_beside_a_clock_edge(tmp_path):
    synthetic_hg(tmp_path, pdi_lag=50e-9)  # the buffered PD falls at the first edge of the wake
    with pytest.raises(measure.MeasureError, match="within 1 ns of a CLK edge"):
        measure.bench_hg(tmp_path)


def test_hg_worst_change_is_reported(tmp_path):
    synthetic_hg(tmp_path, slow={5: 30e-9}, late_tau=(5e-9, 5e-9))  # the sixth change, HG rising to 5/8
    figures = measure.bench_hg(tmp_path)
    assert figures["settle_ns_k5_hg_rise"] == pytest.approx(30 * math.log(150), rel=0.02)
    assert figures["settle_ns"] == figures["settle_ns_k5_hg_rise"]


def test_hg_ready_drop_is_counted(tmp_path):
    synthetic_hg(tmp_path, ready_drop=True)
    assert measure.bench_hg(tmp_path)["ready_drops"] == 1


def test_hg_needs_every_code(tmp_path):
    synthetic_hg(tmp_path, schedule=[row for row in HG_SCHEDULE if row[0] < 2.7e-6])
    with pytest.raises(measure.MeasureError, match="every code"):
        measure.bench_hg(tmp_path)


def test_hg_needs_every_wake(tmp_path):
    synthetic_hg(tmp_path)
    path = tmp_path / "hg.dat"
    lines = path.read_text().splitlines()
    # cut the record before the last wake
    kept = [line for line in lines[1:] if float(line.split()[0]) < 5.2e-6]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(measure.MeasureError, match="expects 3 wakes"):
        measure.bench_hg(tmp_path)


# KICKER


def synthetic_kicker(tmp_path, vbp_tau=(20e-9, 40e-9), vbt_tau=(30e-9, 15e-9), release_mv=2.0, pulse=True,
                     cells="kicker_cells.spice"):
    """PD falls at 0.2 us and KICK is high for 250 ns. Each bias node falls 0.8 V to its final value.

    The kicked node then takes a release step of release_mv that dies out in 50 ns.
    """
    time = np.arange(0, 2.2e-6, 0.5e-9)
    vdd = np.full_like(time, 1.8)
    wake, release = 0.2e-6, 0.45e-6
    pd = np.where(time < wake, 1.8, 0.54)
    kick = np.where(pulse & (time >= wake) & (time < release), 1.8, 0.0)
    since = np.clip(time - wake, 0, None)
    after = np.clip(time - release, 0, None)
    bump = np.where(time >= release, release_mv * 1e-3 * np.exp(-after / 50e-9), 0.0)

    def node(final, tau):
        return final + 0.8 * np.exp(-since / tau)

    columns = {"v(vbp)": node(1.0, vbp_tau[0]) + bump, "v(vbt)": node(1.1, vbt_tau[0]) + bump,
               "v(vbp_held)": node(1.0, vbp_tau[1]), "v(vbt_held)": node(1.1, vbt_tau[1])}
    lines = [" time v(vdd_pin) v(pd) v(kick) " + " ".join(columns)]
    for row in zip(time, vdd, pd, kick, *columns.values()):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    (tmp_path / "kicker.dat").write_text("\n".join(lines) + "\n")
    if cells:
        shutil.copy(CASES / cells, tmp_path / "cells.spice")


def test_kicker_known_answer(tmp_path):
    synthetic_kicker(tmp_path)
    figures = measure.bench_kicker(tmp_path)
    arrival = math.log(800)  # 0.8 V to within 1 mV
    assert figures["kick_ns"] == pytest.approx(250, abs=1)
    assert figures["vbp_kicked_ns"] == pytest.approx(20 * arrival, rel=0.02)
    assert figures["vbp_held_ns"] == pytest.approx(40 * arrival, rel=0.02)
    assert figures["vbp_speedup"] == pytest.approx(2.0, rel=0.02)
    assert figures["vbt_speedup"] == pytest.approx(0.5, rel=0.02)
    assert figures["vbp_release_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["vbp_wiring_ff"] == pytest.approx(25.0, abs=1e-6)
    assert figures["vbt_wiring_ff"] == pytest.approx(9.5, abs=1e-6)


def test_kicker_arrival_comes_before_the_release_step(tmp_path):
    # The kicked node arrives at 134 ns and leaves the band again at the release.
    synthetic_kicker(tmp_path, release_mv=5.0)
    figures = measure.bench_kicker(tmp_path)
    assert figures["vbp_kicked_ns"] == pytest.approx(20 * math.log(800), rel=0.02)
    assert figures["vbp_release_mv"] == pytest.approx(5.0, abs=0.02)


def test_first_arrival_against_last_exit():
    time = np.arange(0, 1e-6, 0.5e-9)
    value = np.exp(-time / 20e-9) + np.where(time > 300e-9, 4e-3 * np.exp(-(time - 300e-9) / 50e-9), 0.0)
    assert measure.first_arrival(time, value, 0, time[-1]) == pytest.approx(20e-9 * math.log(1000), rel=0.02)
    assert measure.settle_time(time, value, 0, time[-1]) == pytest.approx(300e-9 + 50e-9 * math.log(4), rel=0.02)


def test_kicker_needs_a_kick(tmp_path):
    synthetic_kicker(tmp_path, pulse=False)
    with pytest.raises(measure.MeasureError, match="one pulse of KICK"):
        measure.bench_kicker(tmp_path)


def test_kicker_unsettled_node_fails(tmp_path):
    synthetic_kicker(tmp_path, vbp_tau=(20e-9, 600e-9))
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.bench_kicker(tmp_path)


@pytest.mark.parametrize("cells, message", [(None, "missing"), ("kicker_cells_garbled.spice", "not a SPICE number"),
                                            ("kicker_cells_open.spice", "no .ends"),
                                            ("frame_no_columns.dat", "0 definitions")])
def test_kicker_wiring_needs_a_readable_netlist(tmp_path, cells, message):
    synthetic_kicker(tmp_path, cells=cells)
    with pytest.raises(measure.MeasureError, match=message):
        measure.bench_kicker(tmp_path)


def test_spice_numbers():
    assert measure.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert measure.spice_number("0.0105p") == pytest.approx(10.5e-15)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("3e-15") == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        measure.spice_number("f2")


def test_level_block_wiring(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt refbuf_level REFIN INP VDD VSS\nCw0 INP VSS 4f\nCw1 tap4 inp 1.5f\n"
                                          "Cw2 tap4 VSS 9f\n.ends refbuf_level\n")
    assert measure.bench_level_block(tmp_path)["inp_wiring_ff"] == pytest.approx(5.5)


# POLY RESISTOR NOISE


def noise_vectors(**noise):
    """Thermal noise at 1 kHz of the resistors of the listing case, zero unless given."""
    vectors = {"frequency": np.array([100.0, 1e3, 1e4])}
    for name in ("x1.xr1.x0.rhead", "x1.xr1.x0.rbody", "x1.xr2.x0.rhead", "x1.xr2.x0.rbody", "x1.xr3.x0.rhead",
                 "x1.xr3.x0.rbody"):
        vectors[f"onoise_r.{name}_thermal"] = np.full(3, noise.get(name.split(".")[1], 0.0))
    return vectors


def test_quiet_resistors_known_answer():
    elements = measure.read_listing(CASES / "noise_listing.txt")
    figures = measure.quiet_resistors(noise_vectors(xr1=1e-15, xr3=2e-15), elements)
    assert figures == {"quiet_resistors": 0, "shorted_resistors": 2, "poly_noise_sources": 6}


def test_silent_resistor_is_quiet_and_a_driven_inner_node_is_no_dummy():
    # xr1 has two outside nodes, and xr3's inner node is also a gate outside it
    elements = measure.read_listing(CASES / "noise_listing.txt")
    figures = measure.quiet_resistors(noise_vectors(), elements)
    assert figures["quiet_resistors"] == 4
    assert figures["shorted_resistors"] == 2


def test_shorted_instance():
    elements = measure.read_listing(CASES / "noise_listing.txt")
    assert measure.shorted_instance(elements, "x1.xr2.x0.rbody")
    assert not measure.shorted_instance(elements, "x1.xr1.x0.rbody")
    assert not measure.shorted_instance(elements, "x1.xr3.x0.rbody")


@pytest.mark.parametrize("listing, message", [("noise_missing.txt", "missing"),
                                              ("noise_listing_unknown.txt", "no node count"),
                                              ("one_row.dat", "lists no elements")])
def test_listing_must_be_readable(listing, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_listing(CASES / listing)


def test_noise_source_without_an_element_fails():
    elements = measure.read_listing(CASES / "noise_listing.txt")
    vectors = noise_vectors()
    vectors["onoise_r.x1.xr9.x0.rbody_thermal"] = np.zeros(3)
    with pytest.raises(measure.MeasureError, match="no element"):
        measure.quiet_resistors(vectors, elements)
