import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import bench
from model import refbuf_model as model

CASES = Path(__file__).parent / "cases" / "model"


def law(kind, current, gm):
    """Device laws of the test cores: linear, or linear and off below zero current.

    The knee is rounded over 2 % of the current, because a solver steps slowly
    through a sharp one, and that moves the known answers by far less than
    their tolerance. Currents below a femtoamp are zero, or the interpolation
    overflows on the tiny slopes.
    """
    change = np.linspace(-0.4, 0.4, 801)
    straight = current + gm * change
    knee = 0.02 * current

    if kind == "linear":
        return model.Law(change, straight)
    if kind == "cutoff":
        rounded = knee * np.logaddexp(0, straight / knee)
        return model.Law(change, np.where(rounded < 1e-15, 0, rounded))
    raise ValueError(kind)


def case_core(name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    values = dict(case["core"])
    pair = law(values.pop("pair"), values["i_tail"] / 2, values["gm_pair"])
    stage2 = law(values.pop("stage2"), values["i_stage2"], values["gm_stage2"])
    return model.Core.textbook(pair=pair, stage2=stage2, **values), case["expect"]


def slope(time, value, low=0.2, high=0.8):
    """Mean rate of a step between two shares of its swing, V/us."""
    swing = value[-1] - value[0]
    start = np.flatnonzero((value - value[0]) / swing >= low)[0]
    stop = np.flatnonzero((value - value[0]) / swing >= high)[0]
    return (value[stop] - value[start]) / (time[stop] - time[start]) / 1e6


# KNOWN ANSWERS
def test_single_pole_settles_in_tau_ln_250():
    core, expect = case_core("single_pole")
    settle, _, _ = model.settling(core, expect["step"])
    assert settle * 1e9 == pytest.approx(expect["settle_ns"], rel=0.01)


def test_slew_limited_step():
    core, expect = case_core("slew_limited")
    rise, _, _ = model.settling(core, +expect["step"])
    fall, _, _ = model.settling(core, -expect["step"])
    assert rise * 1e9 == pytest.approx(expect["settle_ns"], rel=0.02)
    assert fall * 1e9 == pytest.approx(expect["settle_ns"], rel=0.02)


def test_output_stage_limits_the_rise_only():
    core, expect = case_core("output_limited")
    _, rise_time, rise = model.settling(core, +expect["step"])
    _, fall_time, fall = model.settling(core, -expect["step"])
    assert slope(rise_time, rise) == pytest.approx(expect["rise_rate"], rel=0.03)
    assert slope(fall_time, fall) == pytest.approx(-expect["fall_rate"], rel=0.03)


def test_doubled_miller_capacitor_doubles_the_slew_time():
    core, expect = case_core("slew_limited")
    doubled = core.scaled(model.CZ, model.OUT, 2)
    base, _, _ = model.settling(core, expect["step"])
    slow, _, _ = model.settling(doubled, expect["step"])
    assert slow / base == pytest.approx(2.0, rel=0.03)
    assert doubled.c_miller == pytest.approx(2 * core.c_miller)


def test_slew_rates_pick_each_edge_limit():
    core, _ = case_core("output_limited")
    rates = model.slew_rates(core)
    assert rates["rise"] == pytest.approx(core.i_stage2 / core.c_out), "rising rate is not the load's limit"
    assert rates["fall"] == pytest.approx(core.i_tail / core.c_miller), "falling rate is not the tail's limit"
    assert rates["rise"] < rates["fall"]
    strong, _ = case_core("slew_limited")
    rates = model.slew_rates(strong)
    assert rates["rise"] == rates["fall"] == pytest.approx(strong.i_tail / strong.c_miller)


def test_loop_gain_of_the_single_pole_follower():
    core, _ = case_core("single_pole")
    # |T| = gm / (2 pi f Cc) well below the second pole: 1.59 at 10 MHz
    loop = model.loop_gain(core, [1e6, 10e6])
    assert abs(loop[1]) == pytest.approx(100e-6 / (2 * math.pi * 10e6 * 10e-12), rel=0.02)
    assert abs(loop[0]) / abs(loop[1]) == pytest.approx(10, rel=0.02)


def test_static_error_and_offset():
    assert model.follower_error(60, 0.5) == pytest.approx(0.5 / 1001)
    assert model.offset_at_output(1e-3, 60) == pytest.approx(3e-3 * 1000 / 1001)


def test_wake_is_the_later_of_the_analog_path_and_the_count():
    core, _ = case_core("slew_limited")
    # 1 pC at 4 x 20 uA is 12.5 ns, 0.5 V at 2 V/us is 250 ns
    wake = model.wake_time(core, 0.5, 100e-9, 1e-12)
    assert wake["analog"] == pytest.approx(12.5e-9 + 250e-9 + 100e-9, rel=1e-6)
    assert wake["ready"] == pytest.approx(1.2e-6)
    assert wake["wake"] == wake["ready"]
    slow = model.wake_time(core, 0.5, 100e-9, 1e-12, clock_period=20e-9)
    assert slow["wake"] == slow["analog"]


def test_output_noise_of_a_flat_density_through_one_pole():
    frequency = np.logspace(0, 9, 20001)
    corner = 1e6
    closed = 1 / (1 + 1j * frequency / corner)
    noise = model.output_noise(frequency, np.full(frequency.size, 10e-9), closed)
    # a single pole passes pi / 2 times its corner
    assert noise == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * corner), rel=0.01)


# PARAMETERS FROM THE CORE'S RUNS
def admittance_case():
    case = tomllib.loads((CASES / "admittance.toml").read_text())
    omega = 2 * math.pi * case["frequency"]
    size = len(model.NODES)
    matrix = np.zeros((size, size), dtype=complex)
    for row, column, value in case["conductance"]["entries"]:
        matrix[model.NODES.index(row), model.NODES.index(column)] += value
    for row, column, value in case["capacitance"]["entries"]:
        matrix[model.NODES.index(row), model.NODES.index(column)] += 1j * omega * value
    load = 1j * omega * case["load_capacitance"]
    laws = {
        "pair": model.Law.square(10e-6, 175e-6),
        "mirror": model.Law.square(10e-6, 200e-6),
        "mirror_out": model.Law.square(10e-6, 200e-6),
        "stage2": model.Law.square(150e-6, 3e-3),
    }
    return case, matrix, load, laws


def test_core_from_a_known_admittance_matrix():
    case, matrix, load, laws = admittance_case()
    core = model.core_from_runs(case["operating_point"], matrix, case["frequency"], load, laws)
    for name, value in case["expect"].items():
        got = getattr(core, name)
        assert got == pytest.approx(value, rel=1e-9), f"{name} off by a factor of {got / value:.4g}"


def test_swapped_admittance_columns_are_refused():
    case, matrix, load, laws = admittance_case()
    swapped = matrix.copy()
    swapped[:, [model.OUT1, model.OUT]] = swapped[:, [model.OUT, model.OUT1]]
    with pytest.raises(model.ModelError):
        model.core_from_runs(case["operating_point"], swapped, case["frequency"], load, laws)


def test_a_sweep_that_disagrees_with_the_admittance_is_refused():
    case, matrix, load, laws = admittance_case()
    laws["stage2"] = model.Law.square(150e-6, 1.5e-3)
    with pytest.raises(model.ModelError, match="stage2"):
        model.core_from_runs(case["operating_point"], matrix, case["frequency"], load, laws)


# SIMULATOR OUTPUT
def test_operating_point_row_is_read():
    row = bench.read_row(CASES / "op_nan.dat", ["i_tail"])
    assert row == {"i_tail": 2e-5}


@pytest.mark.parametrize("name, message", [
    ("op_garbled.dat", "could not convert"),
    ("op_short.dat", "values for 3 columns"),
    ("op_two_rows.dat", "expected a header and one row"),
    ("op_missing.dat", "missing"),
])
def test_bad_operating_point_files_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_row(CASES / name, ["i_tail", "i_inp"])


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_row(CASES / "op_nan.dat", ["i_tail", "i_inp"])


def test_device_law_is_read_and_interpolated():
    device = bench.read_law(CASES / "law_square.dat", "i_pair")
    assert device(0.0) == 0.0
    assert device(0.1) == pytest.approx(1e-5)
    assert device(-1.0) == pytest.approx(1e-6 - 1e-5)  # held at the sweep's end


def test_a_sweep_that_runs_backwards_fails():
    with pytest.raises(model.ModelError, match="upwards"):
        bench.read_law(CASES / "law_backwards.dat", "i_pair")


def test_a_failed_simulation_stops_the_bench(tmp_path):
    deck = "broken deck\nr1 a 0\n.end\n"
    with pytest.raises(bench.BenchError, match="ngspice"):
        bench.run_deck(tmp_path, "broken", deck)
