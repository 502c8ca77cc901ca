import math
import tomllib
from dataclasses import replace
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


def channel(scale=1.0, span=0.4):
    """An input device's capacitances that grow by scale times their rest value per volt of the pair's change."""
    rest = np.array([[0.0, -0.2, 0.25], [0.0, 0.55, -0.55], [0.0, -0.3, 0.35]]) * 1e-12
    change = np.linspace(-span, span, 81)
    return model.Channel(change, rest[:, :, None] * (1 + scale * change))


def test_each_input_device_moves_its_own_channel():
    core, _ = case_core("single_pole")
    # the well makes a source change count 1.2 times a gate change
    core = replace(core, pair=model.Law.square(core.i_tail / 2, 1.2 * core.gm_pair), channel=channel())
    well = core.pair.slope / core.gm_pair
    assert well == pytest.approx(1.2, rel=1e-3)
    # INP keeps its device at rest as the tail rises, and INN is 0.2 V further on
    v = np.zeros(model.LOAD + 1)
    v[[model.TAIL, model.INP, model.OUT]] = 0.1, 0.1 * well, -0.1 * well
    change = model.nodal_capacitance(core, v) - model.capacitance_matrix(core)
    inn = (model.D1, model.OUT, model.TAIL)
    assert change[np.ix_(inn, inn)] == pytest.approx(0.2 * core.channel.rest, rel=1e-9, abs=1e-21)
    change[np.ix_(inn, inn)] = 0
    assert change == pytest.approx(0, abs=1e-21)


def test_a_channel_held_at_rest_leaves_the_step_alone():
    core, expect = case_core("slew_limited")
    held = replace(core, channel=channel(scale=0.0))
    assert model.settling(held, expect["step"])[0] == model.settling(core, expect["step"])[0]


def test_an_input_device_turned_off_drops_its_source_capacitance():
    core, expect = case_core("slew_limited")
    source = core.c_miller / 2
    capacitance = core.capacitance.copy()
    capacitance[model.TAIL, model.TAIL] += 2 * source
    held = replace(core, capacitance=capacitance)
    change = np.linspace(-0.4, 0.4, 801)
    table = np.zeros((3, 3, change.size))
    table[2, 2] = source * np.clip(1 + change / 5e-3, 0, 1)
    moving = replace(held, channel=model.Channel(change, table))
    # Rising, INP's device is off and the tail follows REFOUT, so the slew is
    # i_tail / (Cc + C_tail). That is 1 V/us with both shares held and 1.33 V/us
    # once INP's share is gone.
    rate = core.i_tail / core.c_miller / 1e6
    for shares, state in ((2, held), (1, moving)):
        _, time, out = model.settling(state, expect["step"])
        assert slope(time, out) == pytest.approx(rate / (1 + shares / 2), rel=0.01)
        phases = [(0.0, 0.0, core.r_source, 0.0), (1e-9, expect["step"], core.r_source, 0.0)]
        time, out = model.driven_response(state, phases, 0.0, 2e-6)
        assert slope(time, out) == pytest.approx(rate / (1 + shares / 2), rel=0.01)


def test_static_error_and_offset():
    assert model.follower_error(60, 0.5) == pytest.approx(0.5 / 1001)
    assert model.offset_at_output(1e-3, 60) == pytest.approx(3e-3 * 1000 / 1001)


def test_offset_sigma_of_pair_and_mirror():
    # pair 10 mV um over 10 um, mirror 4 mV um over 5 um times 1.5: root of 2 (1 + 1.44) mV2
    sigma = model.offset_sigma(100, 25, 10e-3, 4e-3, 1.5)
    assert sigma == pytest.approx(math.sqrt(4.88) * 1e-3, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.offset_sigma(100, 0, 10e-3, 4e-3, 1.5)


def test_closed_loop_of_the_single_pole_follower():
    core, _ = case_core("single_pole")
    # 1 / (1 + j f / fu) with fu = gm / (2 pi Cc) = 1.59 MHz
    closed = model.closed_loop(core, [1e3, 10e6])
    assert abs(closed[0]) == pytest.approx(1, abs=1e-3)
    assert abs(closed[1]) == pytest.approx(1 / math.hypot(1, 10e6 / 1.5915e6), rel=0.02)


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
        "load": model.Law.linear(-1.5e-3, 150e-6),
        "vbp_diode": model.Law.linear(-100e-6, 10e-6),
        "tail": model.Law.linear(-100e-6, 20e-6),
        "vbt_diode": model.Law.linear(-100e-6, 10e-6),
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


def test_a_channel_that_disagrees_with_the_admittance_is_refused():
    case, matrix, load, laws = admittance_case()
    swept = channel()
    drain, gate, source = model.INPUT_DEVICES[0]
    omega = 2 * math.pi * case["frequency"]
    for (i, a), (j, b) in [((0, drain), (1, gate)), ((0, drain), (2, source)), ((1, gate), (2, source)),
                           ((2, source), (1, gate))]:
        matrix[a, b] += 1j * omega * (swept.rest[i, j] + 10e-15)
    core = model.core_from_runs(case["operating_point"], matrix, case["frequency"], load, laws, channel=swept)
    assert core.channel is swept
    # gate and source swapped
    change = np.linspace(-0.4, 0.4, 81)
    swapped = model.Channel(change, swept.curve(change)[[0, 2, 1]][:, [0, 2, 1]])
    with pytest.raises(model.ModelError, match="input device"):
        model.core_from_runs(case["operating_point"], matrix, case["frequency"], load, laws, channel=swapped)


# WAKE
def switch_law(kind, current, span=1.0):
    """A device law that switches fully within 1 mV of its operating point.

    kind "rising" conducts above the operating point, "falling" below it.
    """
    change = np.linspace(-span, span, 2001)
    sign = 1 if kind == "rising" else -1
    return model.Law(change, np.maximum(current + sign * 10e-3 * change, 0))


def wake_case():
    case = tomllib.loads((CASES / "wake_bias.toml").read_text())
    buffer, bias = case["buffer"], case["bias"]
    voltage = np.linspace(-1, 2, 7)
    wake = model.Wake(
        buffer=model.PdBuffer(
            vdd=case["vdd"], c_pdb=buffer["c_pdb"], c_pd_pdb=buffer["c_pd_pdb"], c_pdi=buffer["c_pdi"],
            first=model.Curve(voltage, np.full(voltage.size, buffer["first_current"])),
            second=model.Curve(voltage, buffer["second_conductance"] * voltage),
            trip=buffer["trip"],
        ),
        i_bias=bias["i_bias"], r_cascode=bias["r_cascode"], c_ibias=bias["c_ibias"], c_vbn=bias["c_vbn"],
        unit=switch_law("rising", bias["i_bias"]), v_ibias=bias["v_ibias"], v_vbn=bias["v_vbn"],
        c_dp=bias["c_dp"], c_dt=bias["c_dt"],
        vbp_switch=model.Switch(voltage, np.full(voltage.size, bias["switch_conductance"])),
        vbt_switch=model.Switch(voltage, np.full(voltage.size, bias["switch_conductance"])),
    )
    core, _ = case_core("slew_limited")
    capacitance = core.capacitance.copy()
    capacitance[model.VBP, model.VBP] = case["c_vbp"]
    capacitance[model.VBT, model.VBT] = case["c_vbt"]
    core = replace(
        core, capacitance=capacitance, levels=case["levels"],
        load=switch_law("falling", core.i_stage2), tail=switch_law("falling", core.i_tail),
        vbp_diode=switch_law("falling", 10e-6), vbt_diode=switch_law("falling", 10e-6),
    )
    return core, wake, case


def test_switch_current_integrates_its_conductance():
    # G = 1 mS + 2 mS/V x V from 0.5 V to 1 V: 1 mS x 0.5 V + 2 mS/V x (1 - 0.25) V2 / 2 = 1.25 mA
    voltage = np.linspace(0, 1.8, 37)
    switch = model.Switch(voltage, 1e-3 + 2e-3 * voltage)
    assert switch.current(1.0, 0.5) == pytest.approx(1.25e-3, rel=1e-3)
    assert switch.current(0.5, 1.0) == pytest.approx(-1.25e-3, rel=1e-3)


def test_pd_buffer_lag():
    _, wake, case = wake_case()
    assert model.pd_lag(wake.buffer) * 1e9 == pytest.approx(case["expect"]["lag_ns"], rel=0.002)


@pytest.mark.parametrize("kick, name", [(300e-9, "kicked"), (0.0, "unkicked")])
def test_bias_gates_reach_their_level_after_the_lag_and_the_bias_charge(kick, name):
    core, wake, case = wake_case()
    time, voltages = model.wake_response(core, wake, kick, duration=0.25e-6, nodes=True)
    for node in ("vbp", "vbt"):
        arrival = time[np.flatnonzero(voltages[model.NODES.index(node)] < case["levels"][node] + 5e-3)[0]]
        assert arrival * 1e9 == pytest.approx(case["expect"][f"{node}_{name}_ns"], rel=0.005), node


def test_ready_follows_the_sequencer_counts():
    # two synchroniser edges, N_KICK and N_WAIT: READY on edge 6, 4.5 to 5.5 periods after PDI
    window = model.ready_window(30e-9, 2, 2, 100e-9)
    assert window["ready"] == pytest.approx((480e-9, 580e-9))
    assert window["kick_end"] == pytest.approx((280e-9, 380e-9))
    assert window["ready_lost_edge"] == pytest.approx(630e-9)
    counts = bench.sequencer_counts(CASES / "seq_counts.sv")
    assert counts == (3, 5)
    assert model.ready_window(0.0, *counts, 100e-9)["ready"] == pytest.approx((850e-9, 950e-9))


def test_wake_deck_kicks_for_the_middle_of_the_sequencer_count(tmp_path):
    kick_end = model.ready_window(0.0, *bench.sequencer_counts(), 100e-9)["kick_end"]
    assert bench.kick_length() == pytest.approx(sum(kick_end) / 2)
    deck = tmp_path / "wake.sp"
    deck.write_text("a deck\n.param vref=0.55\n.end\n")
    with pytest.raises(bench.BenchError, match="kick"):
        bench.kick_length(deck)


def test_sequencer_without_a_count_fails():
    with pytest.raises(bench.BenchError, match="N_WAIT"):
        bench.sequencer_counts(CASES / "seq_no_wait.sv")


# SECOND LEVEL
def level_case(**changes):
    case = tomllib.loads((CASES / "level_string.toml").read_text())
    voltage = np.linspace(0, 1, 5)
    switch = model.Curve(voltage, np.full(voltage.size, case.pop("switch_conductance")))
    case["units"] = tuple(case["units"])
    case.update(changes)
    return model.Level(direct=switch, tap=switch, **case)


def test_taps_of_an_ideal_string_are_eighths_of_the_source():
    level = level_case()
    for k in (7, 6, 5, 4):
        assert model.tap_ratio(level, k) == pytest.approx(k / 8, rel=1e-12)
    assert model.level_ratio(level, 4, 1000) == pytest.approx(0.5 * 1000 / 1001, rel=1e-12)
    # 48 ohm of foot: (24 + 0.048) / (48 + 0.048)
    footed = level_case(r_foot=48.0)
    assert model.tap_ratio(footed, 4) == pytest.approx(24.048 / 48.048, rel=1e-12)


def test_tap_resistance_of_a_known_string():
    level = level_case()
    # 24 kOhm above, source included, and 24 kOhm below
    assert model.tap_resistance(level, 4) == pytest.approx(12e3, rel=1e-12)
    # 6 kOhm above and 42 kOhm below
    assert model.tap_resistance(level, 7) == pytest.approx(6e3 * 42e3 / 48e3, rel=1e-12)


def test_inp_source_in_each_mux_state():
    level = level_case()
    # direct path alone: the unloaded source through 1 kOhm and the switch
    assert model.inp_source(level, 4, 0.3, True, False, False) == pytest.approx((0.3, 1.5e3), rel=1e-9)
    # tap alone: half the source through 12 kOhm and the switch
    assert model.inp_source(level, 4, 0.3, False, True, True) == pytest.approx((0.15, 12.5e3), rel=1e-9)
    # tap alone with the foot off: the whole source through 24 kOhm and the switch
    assert model.inp_source(level, 4, 0.3, False, True, False) == pytest.approx((0.3, 24.5e3), rel=1e-9)
    # Both: the two switches, 1 kOhm, bridge the 23 kOhm from REFIN to the tap,
    # which leaves 958.3 ohm under the source's 1 kOhm above the tap's 24 kOhm.
    # REFIN sits at 0.961477 and the tap at 0.924559 of the source, INP halfway.
    voltage, _ = model.inp_source(level, 4, 1.0, True, True, True)
    assert voltage == pytest.approx((0.961477 + 0.924559) / 2, rel=1e-5)
    with pytest.raises(model.ModelError, match="floats"):
        model.inp_source(level, 4, 0.3, False, False, True)


def test_level_change_makes_before_it_breaks():
    level = level_case()
    rising = model.level_phases(level, 4, 0.3, True, 1.5e-9, 2.5e-9, 1.1e-9)
    assert [phase[0] for phase in rising] == [0.0, 1.1e-9, 1.5e-9, 2.5e-9]
    # the foot loads REFIN before the tap joins: 42 kOhm + 5 kOhm under 1 kOhm
    assert rising[1][1] == pytest.approx(0.3 * 47 / 48, rel=1e-9)
    assert [phase[1] for phase in rising][::3] == pytest.approx([0.3, 0.15])
    assert [phase[3] for phase in rising] == [30e-15, 30e-15, 40e-15, 25e-15]
    falling = model.level_phases(level, 4, 0.3, False, 1.5e-9, 2.5e-9, 1.1e-9)
    assert [phase[1] for phase in falling][::3] == pytest.approx([0.15, 0.3])
    # the foot opens first, and the tap alone then sees the whole source
    assert falling[1][1:3] == pytest.approx((0.3, 24.5e3), rel=1e-9)
    with pytest.raises(model.ModelError, match="floats"):
        model.level_phases(level, 4, 0.3, True, 2.5e-9, 1.5e-9, 1.1e-9)


def test_source_rc_ahead_of_the_single_pole_follower():
    core, _ = case_core("single_pole")
    extra = 5e-12 - core.capacitance[model.INP, model.INP]
    # 10 kOhm and 5 pF, 50 ns, ahead of the loop's 100 ns: a 0.25 V step leaves
    # 0.25 V (2 x - x^2), x = exp(-t / 100 ns), which falls to 1 mV at 621.36 ns.
    phases = [(0.0, 0.05, 10e3, extra), (10e-9, 0.3, 10e3, extra)]
    time, out = model.driven_response(core, phases, 0.3, 1.2e-6)
    assert out[0] == pytest.approx(-0.25, rel=1e-3)
    assert (model.settle_time(time, out) - 10e-9) * 1e9 == pytest.approx(621.36, rel=0.01)


def test_direct_path_ahead_of_the_single_pole_follower():
    core, _ = case_core("single_pole")
    # The switch is 9 kOhm at 0.3 V and 4 kOhm at 0.55 V, behind the 1 kOhm
    # source, and the block brings INP to 5 pF.
    voltage = np.array([0.0, 0.3, 0.55, 1.0])
    switch = model.Curve(voltage, 1 / np.array([9e3, 9e3, 4e3, 4e3]))
    level = replace(level_case(c_direct=5e-12 - core.capacitance[model.INP, model.INP]), direct=switch)
    low, high = model.direct_path(core, level, 0.3), model.direct_path(core, level, 0.55)
    assert (low.r_source, high.r_source) == pytest.approx((10e3, 5e3), rel=1e-9)
    assert low.capacitance[model.INP, model.INP] == pytest.approx(5e-12, rel=1e-9)
    assert core.capacitance[model.INP, model.INP] < 1e-12
    # 10 kOhm and 5 pF ahead of the loop's 100 ns, as in the driven case above
    settle, _, _ = model.settling(low, 0.25, 1.2e-6)
    assert settle * 1e9 == pytest.approx(621.36, rel=0.01)


def test_source_response_and_input_admittance_of_the_single_pole_follower():
    core, _ = case_core("single_pole")
    capacitance = core.capacitance.copy()
    capacitance[model.INP, model.INP] = 5e-12
    driven = replace(core, r_source=10e3, capacitance=capacitance)
    # the 50 ns RC and the loop's pole at 1.59 MHz, both at 1 MHz
    response = model.source_response(driven, [1e3, 1e6])
    assert abs(response[0]) == pytest.approx(1, abs=1e-3)
    assert abs(response[1]) == pytest.approx(0.8078, rel=0.02)
    # the linear pair has no gate capacitance, so INP presents its own 5 pF
    admittance = model.input_admittance(driven, 1e6)[0]
    assert admittance.imag / (2 * math.pi * 1e6) == pytest.approx(5e-12, rel=1e-6)


def test_thermal_density_of_the_tap():
    # 4 k T R at 27 C and 12.5 kOhm
    assert model.resistor_density(12.5e3, 27) == pytest.approx(14.394e-9, rel=1e-4)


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


def test_appended_runs_are_read_past_their_repeated_headers():
    table = bench.read_appended(CASES / "appended.dat", ["share", "real(y_a)"])
    assert list(table["share"]) == [0.0, 0.5]
    assert list(table["real(y_a)"]) == [1.5e-4, 2.5e-4]


@pytest.mark.parametrize("name, message", [
    ("appended_garbled.dat", "could not convert"),
    ("appended_missing.dat", "missing"),
])
def test_bad_appended_runs_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_appended(CASES / name, ["share"])


def test_transistor_wake_from_pd_falling():
    lag, wake = bench.transistor_wake(CASES / "wake_known.dat")
    assert lag == pytest.approx(30e-9, rel=1e-6)
    # REFOUT ramps 0.55 V over 250 ns from 50 ns after PD, and leaves the band 1 mV short of its end
    assert wake == pytest.approx(299.545e-9, rel=1e-4)
    with pytest.raises(bench.BenchError, match="PDI"):
        bench.transistor_wake(CASES / "wake_no_pdi.dat")


def test_mismatch_coefficients_come_from_the_kit_file_that_the_header_includes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n.temp 27\n")
    assert bench.mismatch_coefficients(header) == {"pair": 1.089e-2, "mirror": 3.356e-3}
    header.write_text(".temp 27\n")
    with pytest.raises(bench.BenchError, match="models_global"):
        bench.mismatch_coefficients(header)


def test_a_noise_run_short_of_the_band_fails(tmp_path):
    path = tmp_path / "noise_density.dat"
    path.write_text(" frequency inoise_spectrum\n 10 2e-7\n 1e3 1e-7\n 1e6 3e-8\n")
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.noise_density(path)


def test_level_change_is_timed_from_each_clock_edge(tmp_path):
    # REFOUT leaves its level 50 ns after each edge and decays with 20 ns to the
    # next, 150 mV away: settled 50 ns + 20 ns ln(150) = 150.21 ns after the edge.
    # The new path's gate ramps up from 1 to 2 ns and the old one's down from 2 to 3 ns.
    time = np.linspace(0, bench.HG_FALL + bench.LEVEL_WINDOW, 70001)
    refout = np.full(time.size, 0.3)
    gates = {"gate8": np.full(time.size, 1.8), "gate4": np.zeros(time.size)}
    for edge, start, end, new, old in ((bench.HG_RISE, 0.3, 0.15, "gate4", "gate8"),
                                       (bench.HG_FALL, 0.15, 0.3, "gate8", "gate4")):
        moving = time >= edge + 50e-9
        refout[moving] = end + (start - end) * np.exp(-(time[moving] - edge - 50e-9) / 20e-9)
        after = time >= edge
        gates[new][after] = np.interp(time[after] - edge, [1e-9, 2e-9], [0, 1.8])
        gates[old][after] = np.interp(time[after] - edge, [2e-9, 3e-9], [1.8, 0])
    path = tmp_path / "level_low.dat"
    np.savetxt(path, np.column_stack([time, np.full(time.size, 1.8), gates["gate8"], gates["gate4"], refout]),
               header="time v(vdd_pin) v(xlevel.gate8) v(xlevel.gate4) v(refout)", comments="")
    for settled, close, open_at in bench.transistor_level(path):
        assert settled * 1e9 == pytest.approx(150.21, abs=0.05)
        assert close * 1e9 == pytest.approx(1.5, abs=0.01)
        assert open_at * 1e9 == pytest.approx(2.5, abs=0.01)


def test_output_noise_spectrum_over_the_band(tmp_path):
    path = tmp_path / "level_noise.dat"
    frequency = np.logspace(0, 7, 141)
    np.savetxt(path, np.column_stack([frequency, np.full(frequency.size, 10e-9)]),
               header="frequency onoise_spectrum", comments="")
    assert bench.spectrum_noise(path) == pytest.approx(10e-9 * math.sqrt(10e6 - 1), rel=1e-9)
    np.savetxt(path, np.column_stack([frequency[:-20], np.full(frequency.size - 20, 10e-9)]),
               header="frequency onoise_spectrum", comments="")
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.spectrum_noise(path)


def test_corner_temperature_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp -40\n.param vdd=1.62\n")
    assert bench.corner_temperature(header) == -40
    header.write_text(".option seed=1\n")
    with pytest.raises(bench.BenchError, match="temp"):
        bench.corner_temperature(header)
