import math

import numpy as np
import pytest

from benches import measure

# LOOP GAIN


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_margin(dc_gain, pole1, pole2):
    # |T| = 1 solved for the unity-gain frequency, then the phase there
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


def test_loop_known_answer():
    frequency = np.logspace(0, 9, 901)
    loop = two_pole(frequency, 1000.0, 10e3, 20e6)
    figures = measure.loop_figures(frequency, loop)
    unity, margin = analytic_margin(1000.0, 10e3, 20e6)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_loop_margin_tracks_second_pole():
    frequency = np.logspace(0, 9, 901)
    near = measure.loop_figures(frequency, two_pole(frequency, 1000.0, 10e3, 10e6))
    far = measure.loop_figures(frequency, two_pole(frequency, 1000.0, 10e3, 40e6))
    assert near["phase_margin_deg"] < far["phase_margin_deg"] - 10


def test_loop_rejects_positive_feedback():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.loop_figures(frequency, -two_pole(frequency, 1000.0, 10e3, 20e6))


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError, match="never falls to 0 dB"):
        measure.loop_figures(frequency, two_pole(frequency, 1000.0, 10e3, 20e6))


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


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = write(tmp_path / "a.dat", " time v(out)\n 0 0.1\n 1e-9 0.2\n")
    data = measure.read_columns(path, ["time", "v(out)"])
    assert list(data["v(out)"]) == [0.1, 0.2]


@pytest.mark.parametrize("text, message", [
    (" time v(out)\n 0 0.1\n 1e-9 abc\n", "could not convert"),
    (" time v(out)\n 0 0.1\n 1e-9\n", "values for 2 columns"),
    (" time v(in)\n 0 0.1\n 1e-9 0.2\n", "no column v\\(out\\)"),
    (" time v(out)\n 0 0.1\n 1e-9 nan\n", "not finite"),
    (" time v(out)\n 0 0.1\n", "fewer than two"),
])
def test_read_columns_rejects_garbled_files(tmp_path, text, message):
    path = write(tmp_path / "a.dat", text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_columns(path, ["time", "v(out)"])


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


def test_frame_missing_column(tmp_path):
    (tmp_path / "frame.dat").write_text(" time v(pd)\n 0 1\n 1 1\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.bench_frame(tmp_path)
