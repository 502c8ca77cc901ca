import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gmid.sweep import SweepError, read_raw

SETTLE_BAND = 1e-3  # V
QUIET_SHARE = 0.25  # of a settling window
READY_FROM = 0.6  # V of supply, from which READY is judged during a ramp


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES
def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two data rows")
    header = [word.lower() for word in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number} has {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name} (columns: {' '.join(header)})")
        columns[name] = data[:, header.index(name.lower())]
    return columns


# EXTRACTED WIRING
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def spice_number(word):
    """A SPICE value such as 1.2f, 3e-15 or 0.5pF, in base units."""
    match = SPICE_NUMBER.fullmatch(word.lower())
    if not match:
        raise ValueError(f"{word} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def net_capacitance(path, cell, nets):
    """Total capacitance in farads of the plain capacitors on each of nets, inside one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise MeasureError(f"{path} holds {len(starts)} definitions of {cell}")
    totals = {net: 0.0 for net in nets}
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        words = line.split()
        if words and words[0].lower() == ".ends":
            return totals
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}:{number}: a capacitor needs two nodes and a value")
        try:
            value = spice_number(words[3])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for net in nets:
            if net.lower() in (words[1].lower(), words[2].lower()):
                totals[net] += value
    raise MeasureError(f"{path}: {cell} has no .ends")


# LOOP GAIN
def double_injection(voltage_x, voltage_y, current_x):
    """Loop gain from Middlebrook's voltage and current injections at one break.

    Voltage injection: voltage_x and voltage_y on the forward-path input and output
    sides of the source. Current injection: a unit current into the output side,
    of which current_x flows on into the input side.
    """
    voltage_x = np.asarray(voltage_x, dtype=complex)
    voltage_y = np.asarray(voltage_y, dtype=complex)
    current_x = np.asarray(current_x, dtype=complex)
    if np.any(voltage_x == 0) or np.any(current_x == 0):
        raise MeasureError("an injection left the far side of the break at zero")
    by_voltage = -voltage_y / voltage_x
    by_current = (1 - current_x) / current_x
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def zero_crossings(x, y):
    """Interpolated x where y changes sign, in both directions."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    found = []
    for k in np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0):
        found.append(float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])))
    for k in np.flatnonzero(y == 0):
        found.append(float(x[k]))
    return sorted(found)


def loop_figures(frequency, loop):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop gain.

    The loop gain is T of a negative-feedback loop, so its phase starts near 0 deg.
    The phase margin is the smallest 180 deg plus phase at any crossing of 0 dB,
    and the gain margin the smallest -|T| in dB wherever the phase passes -180 deg.
    A crossing above 0 dB gives a negative gain margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.size != loop.size:
        raise MeasureError("loop gain needs matching frequency and gain arrays of two or more points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase is {phase[0]:.0f} deg at the lowest frequency; the loop is not negative feedback")
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude[0]:.1f} dB at the lowest frequency")
    log_f = np.log10(frequency)

    unity = zero_crossings(log_f, magnitude)
    if not unity:
        raise MeasureError("loop gain never falls to 0 dB in the swept range")
    margins = [180 + float(np.interp(at, log_f, phase)) for at in unity]

    # phase crossings of -180 deg and of every further turn
    gains = []
    for turn in range(1, int(-phase.min() // 360) + 2):
        for at in zero_crossings(log_f, phase + 360 * turn - 180):
            gains.append(-float(np.interp(at, log_f, magnitude)))
    if not gains:
        raise MeasureError("loop phase never reaches -180 deg in the swept range")

    return {
        "dc_gain_db": float(magnitude[0]),
        "unity_gain_mhz": 10 ** unity[0] / 1e6,
        "phase_margin_deg": worst(margins, "min"),
        "gain_margin_db": worst(gains, "min"),
        "return_difference_min": float(np.min(np.abs(1 + loop))),
    }


def peaking_db(frequency, response):
    """Closed-loop peaking: the highest gain over the gain at the lowest frequency, in dB."""
    response = np.asarray(response, dtype=complex)
    if response.size < 2 or response.size != np.asarray(frequency).size:
        raise MeasureError("peaking needs matching frequency and response arrays of two or more points")
    magnitude = 20 * np.log10(np.abs(response))
    return float(magnitude.max() - magnitude[0])


# SETTLING
def settle_time(time, value, start, end, band=SETTLE_BAND):
    """Seconds from start until the value stays within band of its value at end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    final = float(np.interp(end, time, value))
    error = np.abs(v - final)
    if error[0] <= band:
        raise MeasureError(f"no step at {start:g} s: the value starts within {band:g} V of its final value")
    outside = np.flatnonzero(error > band)
    k = int(outside[-1])
    # interpolate the last exit from the band
    weight = (error[k] - band) / (error[k] - error[k + 1]) if k + 1 < t.size else 0.0
    settled = float(t[k] + weight * (t[min(k + 1, t.size - 1)] - t[k]))
    # The final value is read at the end of the window, so a value still moving
    # would look settled just before it. Demand a quiet last quarter.
    if end - settled < QUIET_SHARE * (end - start):
        raise MeasureError(f"the value has not settled by {end:g} s (last outside the band at {settled:g} s)")
    return settled - start


def first_arrival(time, value, start, end, band=SETTLE_BAND):
    """Seconds from start until the value first comes within band of its value at end.

    The value must have settled by end, as settle_time demands, so that its value
    there is a final one.
    """
    settle_time(time, value, start, end, band)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    error = np.abs(v - float(np.interp(end, time, value)))
    k = int(np.flatnonzero(error <= band)[0])
    weight = (error[k - 1] - band) / (error[k - 1] - error[k])
    return float(t[k - 1] + weight * (t[k] - t[k - 1])) - start


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if direction > 0:
        edges = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    else:
        edges = np.flatnonzero((value[:-1] > 0) & (value[1:] <= 0))
    return [float(time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])) for k in edges]


def steps(time, value, threshold=0.05):
    """Start times of the steps of a piecewise-constant stimulus.

    ngspice puts a time point on every PWL corner, so a step starts at the last
    sample that still holds the old level.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    starts = []
    level, moving = value[0], False
    for k in range(1, value.size):
        if not moving and abs(value[k] - level) > 1e-6:
            start, moving = k - 1, True
        if moving and abs(value[k] - value[k - 1]) <= 1e-9:
            if abs(value[k] - level) > threshold:
                starts.append(float(time[start]))
            level, moving = value[k], False
    return starts


def worst(values, sense):
    """The worst of several figures: the largest for a maximum limit, the smallest for a minimum."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values) if sense == "max" else min(values)


# BENCHES
def read_loop(folder):
    """The loop gain from the voltage and current injection runs of one folder."""
    voltage = read_columns(folder / "loop_voltage.dat",
                           ["frequency", "real(vx)", "imag(vx)", "real(vy)", "imag(vy)"])
    current = read_columns(folder / "loop_current.dat", ["frequency", "real(ix)", "imag(ix)"])
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or np.any(current["frequency"] != frequency):
        raise MeasureError("the loop runs do not share one frequency grid")
    loop = double_injection(voltage["real(vx)"] + 1j * voltage["imag(vx)"],
                            voltage["real(vy)"] + 1j * voltage["imag(vy)"],
                            current["real(ix)"] + 1j * current["imag(ix)"])
    return frequency, loop


def bench_loop(folder):
    frequency, loop = read_loop(folder)
    closed = read_columns(folder / "loop_closed.dat", ["frequency", "real(out)", "imag(out)"])
    if closed["frequency"].shape != frequency.shape or np.any(closed["frequency"] != frequency):
        raise MeasureError("the loop runs do not share one frequency grid")
    figures = loop_figures(frequency, loop)
    figures["peaking_db"] = peaking_db(frequency, closed["real(out)"] + 1j * closed["imag(out)"])
    return figures


def bench_ota_loop(folder):
    return loop_figures(*read_loop(folder))


def bench_settle(folder):
    data = read_columns(folder / "settle.dat", ["time", "v(refin_src)", "v(refout)"])
    time, refout = data["time"], data["v(refout)"]
    edges = steps(time, data["v(refin_src)"])
    if len(edges) != 2:
        raise MeasureError(f"settle expects two REFIN steps, found {len(edges)}")
    rise = settle_time(time, refout, edges[0], edges[1])
    fall = settle_time(time, refout, edges[1], time[-1])
    return {"rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


def bench_frame(folder):
    names = ["time", "v(vdd_pin)", "v(pd)", "v(refin_src)", "v(refout)", "v(ready)", "kick"]
    data = read_columns(folder / "frame.dat", names)
    time, refout, ready = data["time"], data["v(refout)"], data["v(ready)"]
    half = float(np.median(data["v(vdd_pin)"])) / 2
    pd_falls = crossings(time, data["v(pd)"], half, -1)
    pd_rises = crossings(time, data["v(pd)"], half, +1)
    ready_rises = crossings(time, ready, half, +1)
    ready_falls = crossings(time, ready, half, -1)
    edges = steps(time, data["v(refin_src)"])
    end = float(time[-1])

    # wakes that reach READY and run undisturbed to the next event
    wakes = []
    for wake in pd_falls:
        later = [t for t in pd_rises + edges if t > wake]
        stop = min(later) if later else end
        rise = [t for t in ready_rises if wake < t < stop]
        if rise:
            wakes.append((wake, rise[0], stop))
    if len(wakes) < 2:
        raise MeasureError(f"frame expects two complete wakes, found {len(wakes)}")

    wake_ns, wake_settle_ns, ready_error_uv, kick_mv = [], [], [], []
    for wake, rise, stop in wakes:
        settled = wake + settle_time(time, refout, wake, stop)
        wake_settle_ns.append((settled - wake) * 1e9)
        wake_ns.append((max(settled, rise) - wake) * 1e9)
        final = float(np.interp(stop, time, refout))
        window = (time >= rise) & (time <= stop)
        ready_error_uv.append(float(np.max(np.abs(refout[window] - final))) * 1e6)
        kick_mv.append(float(np.interp(rise, time, data["kick"])) * 1e3)

    # steps made awake that run undisturbed to the next step are judged for settling
    settle_ns = []
    for step in edges:
        next_step = min([t for t in edges if t > step], default=end)
        next_rise = min([t for t in pd_rises if t > step], default=math.inf)
        asleep = float(np.interp(step, time, data["v(pd)"])) > half
        if asleep or next_rise < next_step or any(step < t < next_step for t in pd_falls):
            continue
        settle_ns.append(settle_time(time, refout, step, next_step) * 1e9)
    if len(settle_ns) < 2:
        raise MeasureError(f"frame expects a rising and a falling step that settle, found {len(settle_ns)}")

    fall_ns = []
    for rise in pd_rises:
        after = [t for t in ready_falls if t >= rise]
        was_ready = float(np.interp(rise, time, ready)) > half
        if was_ready:
            if not after:
                raise MeasureError(f"READY never falls after PD rises at {rise:g} s")
            fall_ns.append((after[0] - rise) * 1e9)

    figures = {
        "wake_ns": worst(wake_ns, "max"),
        "wake_settle_ns": worst(wake_settle_ns, "max"),
        "settle_ns": worst(settle_ns, "max"),
        "ready_error_uv": worst(ready_error_uv, "max"),
        "kick_at_ready_mv": worst(kick_mv, "max"),
    }
    if fall_ns:
        figures["ready_fall_ns"] = worst(fall_ns, "max")
    return figures


def bench_powerup(folder):
    names = ["time", "v(vdd_pin)", "v(pd)", "v(refout)", "v(ready)", "kick", "vbn", "vbp", "idd"]
    data = read_columns(folder / "powerup.dat", names)
    time, supply, refout, ready = data["time"], data["v(vdd_pin)"], data["v(refout)"], data["v(ready)"]
    full = float(supply[-1])
    if full < 1.5:
        raise MeasureError(f"the supply ends at {full:g} V, below any corner")
    ramped = crossings(time, supply, 0.9 * full, +1)
    wakes = crossings(time, data["v(pd)"], full / 2, -1)
    if len(ramped) != 1 or len(wakes) != 1 or wakes[0] < ramped[0]:
        raise MeasureError("power-up expects one supply ramp and then one fall of PD")
    wake = wakes[0]
    rises = [t for t in crossings(time, ready, full / 2, +1) if t > wake]
    if not rises:
        raise MeasureError("READY never rises after PD falls")
    ready_rise = rises[0]
    end = float(time[-1])

    # READY while the supply ramps and PD holds the macro down. Below 0.6 V
    # nothing on the supply is a logic level yet.
    held = time < wake
    live = held & (supply >= READY_FROM)
    steady = held & (time >= ramped[0])
    settled = wake + settle_time(time, refout, wake, end)
    final = float(refout[-1])
    after = time >= ready_rise
    awake = time >= end - 0.2e-6

    def mean(values):
        return float(np.trapezoid(values[awake], time[awake]) / (time[awake][-1] - time[awake][0]))

    return {
        "ready_ramp_pct": float(np.max(ready[live] / supply[live])) * 100,
        "ready_held_mv": float(np.max(ready[steady])) * 1e3,
        "refout_held_mv": float(np.max(np.abs(refout[steady]))) * 1e3,
        "refout_ramp_mv": float(np.max(refout[held])) * 1e3,
        "kick_held_min_v": float(np.min(data["kick"][steady])),
        "wake_ns": (max(settled, ready_rise) - wake) * 1e9,
        "ready_after_settle_ns": (ready_rise - settled) * 1e9,
        "ready_error_uv": float(np.max(np.abs(refout[after] - final))) * 1e6,
        "vbn_mv": mean(data["vbn"]) * 1e3,
        "vbp_mv": mean(data["vbp"]) * 1e3,
        "idd_ua": mean(data["idd"]) * 1e6,
    }


def bench_wake(folder):
    """The analog wake with the sequencer's KICK and with KICK held low, at both clock phases."""
    names = ["time", "v(vdd_pin)", "v(pd)", "v(clk)", "v(refout)", "v(refout_held)", "kick"]
    data = read_columns(folder / "wake.dat", names)
    time = data["time"]
    half = float(np.median(data["v(vdd_pin)"])) / 2
    pd_falls = crossings(time, data["v(pd)"], half, -1)
    pd_rises = crossings(time, data["v(pd)"], half, +1)
    end = float(time[-1])

    wakes = {}
    for wake in pd_falls:
        stop = min([t for t in pd_rises if t > wake], default=end)
        clock = "high" if float(np.interp(wake, time, data["v(clk)"])) > half else "low"
        if clock in wakes:
            raise MeasureError(f"wake expects one wake at each clock phase, found two with CLK {clock}")
        kicked = settle_time(time, data["v(refout)"], wake, stop)
        held = settle_time(time, data["v(refout_held)"], wake, stop)
        kick_falls = [t for t in crossings(time, data["kick"], half, -1) if wake < t < stop]
        kick = (kick_falls[0] - wake) if kick_falls else math.nan
        wakes[clock] = (kicked, held, kick)
    if set(wakes) != {"high", "low"}:
        raise MeasureError(f"wake expects a wake with CLK high and one with CLK low, found {sorted(wakes)}")

    figures = {
        "kicked_wake_ns": worst((kicked * 1e9 for kicked, _, _ in wakes.values()), "max"),
        "held_wake_ns": worst((held * 1e9 for _, held, _ in wakes.values()), "max"),
        "kick_speedup": worst((held / kicked for kicked, held, _ in wakes.values()), "min"),
    }
    for clock, (kicked, held, kick) in sorted(wakes.items()):
        if not math.isfinite(kick):
            raise MeasureError(f"KICK never falls in the wake with CLK {clock}")
        figures[f"speedup_clock_{clock}"] = held / kicked
        figures[f"kick_ns_clock_{clock}"] = kick * 1e9
    return figures


def bench_kicker(folder):
    """VBP and VBT after PD falls, kicked for one pulse of KICK and with KICK held low."""
    names = ["time", "v(vdd_pin)", "v(pd)", "v(kick)", "v(vbp)", "v(vbt)", "v(vbp_held)", "v(vbt_held)"]
    data = read_columns(folder / "kicker.dat", names)
    time = data["time"]
    half = float(np.median(data["v(vdd_pin)"])) / 2
    pd_falls = crossings(time, data["v(pd)"], half, -1)
    kick_rises = crossings(time, data["v(kick)"], half, +1)
    kick_falls = crossings(time, data["v(kick)"], half, -1)
    if len(pd_falls) != 1 or crossings(time, data["v(pd)"], half, +1):
        raise MeasureError("kicker expects PD to fall once and stay low")
    if len(kick_rises) != 1 or len(kick_falls) != 1 or not kick_rises[0] < kick_falls[0]:
        raise MeasureError("kicker expects one pulse of KICK")
    if not pd_falls[0] < kick_falls[0]:
        raise MeasureError("kicker expects KICK to fall after PD")
    wake, release, end = pd_falls[0], kick_falls[0], float(time[-1])

    figures = {"kick_ns": (release - wake) * 1e9}
    for node in ("vbp", "vbt"):
        kicked = first_arrival(time, data[f"v({node})"], wake, end)
        held = first_arrival(time, data[f"v({node}_held)"], wake, end)
        after = time >= release
        final = float(data[f"v({node})"][-1])
        figures[f"{node}_kicked_ns"] = kicked * 1e9
        figures[f"{node}_held_ns"] = held * 1e9
        figures[f"{node}_speedup"] = held / kicked
        figures[f"{node}_release_mv"] = float(np.max(np.abs(data[f"v({node})"][after] - final))) * 1e3
    wiring = net_capacitance(folder / "cells.spice", "refbuf_kicker", ["VBP", "VBT"])
    figures["vbp_wiring_ff"] = wiring["VBP"] * 1e15
    figures["vbt_wiring_ff"] = wiring["VBT"] * 1e15
    return figures


def bench_level_block(folder):
    """The wiring on INP of the level block that the run simulated."""
    return {"inp_wiring_ff": net_capacitance(folder / "cells.spice", "refbuf_level", ["INP"])["INP"] * 1e15}


# The wakes after the first, in the hg deck's order, each with one HG change
# and the CLK edge of the wake that must apply it, counted from the buffered
# PD falling. The fixed count raises READY on the sixth.
LATE_WAKES = (("ready_edge", 6), ("edge_before", 5))
EDGE_CLEARANCE = 1e-9  # s, between the buffered PD falling and a CLK edge


def bench_hg(folder):
    """The wake into the second level, every HG change from its CLK edge, and wakes with a late HG change.

    The first wake runs into 4/8 and then takes HG both ways at every code.
    Each later wake takes one HG change late in the wake. REFOUT's distance
    from its final value is judged from READY rising to the end of the wake.
    """
    names = ["time", "v(vdd_pin)", "v(pd)", "v(xrefbuf.pdi)", "v(clk)", "v(hg)", "v(gsel1)", "v(gsel0)", "v(refout)",
             "v(ready)"]
    data = read_columns(folder / "hg.dat", names)
    time, refout, ready = data["time"], data["v(refout)"], data["v(ready)"]
    half = float(np.median(data["v(vdd_pin)"])) / 2
    end = float(time[-1])

    def level(t):
        if float(np.interp(t, time, data["v(hg)"])) < half:
            return 8
        bits = [float(np.interp(t, time, data[name])) > half for name in ("v(gsel1)", "v(gsel0)")]
        return 7 - (2 * bits[0] + bits[1])

    pd_falls = crossings(time, data["v(pd)"], half, -1)
    pd_rises = crossings(time, data["v(pd)"], half, +1)
    if len(pd_falls) != 1 + len(LATE_WAKES):
        raise MeasureError(f"hg expects {1 + len(LATE_WAKES)} wakes, found {len(pd_falls)} falls of PD")
    stops = [min([t for t in pd_rises if t > wake], default=end) for wake in pd_falls]
    if any(stop > later for stop, later in zip(stops, pd_falls[1:])) or stops[-1] != end:
        raise MeasureError("hg expects each wake to end as PD rises and the last to run to the end")
    hg_changes = sorted(crossings(time, data["v(hg)"], half, +1) + crossings(time, data["v(hg)"], half, -1))
    clock_edges = crossings(time, data["v(clk)"], half, +1)
    ready_rises = crossings(time, ready, half, +1)
    ready_falls = crossings(time, ready, half, -1)

    def wake_parts(wake, stop):
        """The HG changes of one wake, each with the CLK edge that applies it, and READY's rise."""
        changes = [t for t in hg_changes if wake < t < stop]
        applied = []
        for change in changes:
            later = [t for t in clock_edges if change < t < stop]
            if not later:
                raise MeasureError(f"no CLK edge applies the HG change at {change:g} s")
            applied.append(later[0])
        rises = [t for t in ready_rises if wake < t < stop]
        if not rises:
            raise MeasureError(f"READY does not rise in the wake at {wake:g} s")
        drops = len([t for t in ready_falls if rises[0] < t < stop])
        return changes, applied, rises[0], drops

    def ready_error(rise, stop):
        window = (time >= rise) & (time <= stop)
        return float(np.max(np.abs(refout[window] - float(np.interp(stop, time, refout))))) * 1e6

    # wake into the level that HG and GSEL hold at PD falling
    wake, stop = pd_falls[0], stops[0]
    changes, applied, rise, drops = wake_parts(wake, stop)
    if not applied or rise >= applied[0]:
        raise MeasureError("hg expects READY to rise in the first wake before HG first changes")
    settled = wake + settle_time(time, refout, wake, applied[0])
    figures = {
        "wake_k": level(wake),
        "wake_ns": (max(settled, rise) - wake) * 1e9,
        "wake_settle_ns": (settled - wake) * 1e9,
    }
    ready_drops = drops
    ready_errors = [ready_error(rise, applied[0])]

    # every change of the first wake, timed from the edge that applies it
    settle_ns = {}
    for k, (change, edge) in enumerate(zip(changes, applied)):
        after_stop = applied[k + 1] if k + 1 < len(applied) else stop
        before, after = level(change - 1e-9), level(change + 1e-9)
        direction = "rise" if after < before else "fall"
        key = f"settle_ns_k{min(before, after)}_hg_{direction}"
        if key in settle_ns:
            raise MeasureError(f"hg changes twice between 8/8 and {min(before, after)}/8 with HG {direction}")
        settle_ns[key] = settle_time(time, refout, edge, after_stop) * 1e9
    expected = {f"settle_ns_k{k}_hg_{d}" for k in (4, 5, 6, 7) for d in ("rise", "fall")}
    if set(settle_ns) != expected:
        raise MeasureError(f"hg expects HG rising and falling at every code, found {sorted(settle_ns)}")

    # later wakes, each with one HG change that lands late
    late_wake_ns = []
    buffered = crossings(time, data["v(xrefbuf.pdi)"], half, -1)
    for (name, intended), wake, stop in zip(LATE_WAKES, pd_falls[1:], stops[1:]):
        changes, applied, rise, drops = wake_parts(wake, stop)
        if len(changes) != 1:
            raise MeasureError(f"hg expects one HG change in the wake at {wake:g} s, found {len(changes)}")
        edge = applied[0]
        release = min([t for t in buffered if wake < t < stop], default=math.nan)
        if not math.isfinite(release):
            raise MeasureError(f"the buffered PD does not fall in the wake at {wake:g} s")
        if min(abs(t - release) for t in clock_edges) < EDGE_CLEARANCE:
            raise MeasureError(f"the buffered PD falls within {EDGE_CLEARANCE * 1e9:g} ns of a CLK edge at {release:g} s")
        count = len([t for t in clock_edges if release < t <= edge])
        if count != intended:
            raise MeasureError(f"the HG change of the wake at {wake:g} s lands on edge {count}, expected {intended}")
        settled = edge + settle_time(time, refout, edge, stop)
        settle_ns[f"settle_ns_late_{name}"] = (settled - edge) * 1e9
        figures[f"late_k_{name}"] = level(changes[0] + 1e-9)
        figures[f"change_to_ready_ns_{name}"] = (rise - edge) * 1e9
        figures[f"ready_error_uv_{name}"] = ready_error(rise, stop)
        figures[f"wake_ns_{name}"] = (max(settled, rise) - wake) * 1e9
        late_wake_ns.append(figures[f"wake_ns_{name}"])
        ready_errors.append(figures[f"ready_error_uv_{name}"])
        ready_drops += drops

    figures.update(settle_ns)
    figures["settle_ns"] = worst(settle_ns.values(), "max")
    figures["late_wake_ns"] = worst(late_wake_ns, "max")
    figures["ready_error_uv"] = worst(ready_errors, "max")
    figures["ready_drops"] = ready_drops
    return figures


# Nodes of each primitive that a flattened ngspice listing can hold
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4,
                 "j": 3}


def read_listing(path):
    """Elements of an ngspice 'listing e' file as (path, nodes), with the path lower-case and dotted."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    elements, title = [], True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"\s*\d+ : (\S+)(.*)", line)
        if not match:
            continue
        if title or match.group(1).startswith("."):
            title = False
            continue
        name, words = match.group(1).lower(), match.group(2).split()
        count = ELEMENT_NODES.get(name[0])
        if count is None:
            raise MeasureError(f"{path}:{number}: no node count for element {name}")
        if len(words) < count:
            raise MeasureError(f"{path}:{number}: {name} has fewer than {count} nodes")
        elements.append((name.removeprefix(name[0] + "."), [word.lower() for word in words[:count]]))
    if not elements:
        raise MeasureError(f"{path} lists no elements")
    return elements


def shorted_instance(elements, path):
    """True where some instance around the element at path touches a single outside node.

    Such an instance is a dummy with every terminal on one net, which makes no
    noise at any node. An inner node that an element outside the instance also
    touches rules the instance out.
    """
    parts = path.split(".")
    for length in range(len(parts) - 1, 0, -1):
        prefix = ".".join(parts[:length]) + "."
        inside = [nodes for name, nodes in elements if name.startswith(prefix)]
        touched = {node for nodes in inside for node in nodes}
        inner = {node for node in touched if node.startswith(prefix)}
        if len(touched - inner) != 1:
            continue
        if not any(node in inner for name, nodes in elements if not name.startswith(prefix) for node in nodes):
            return True
    return False


def quiet_resistors(vectors, elements, at_hz=1e3, least=3):
    """Kit resistors with no thermal noise at one frequency, from a .noise run's vectors.

    A resistor inside a subcircuit (every kit poly resistor) reports its thermal
    noise as onoise_r.<path>_thermal. Plain bench resistors sit at the top level.
    Dummies with every terminal on one net are counted apart.
    """
    if "frequency" not in vectors:
        raise MeasureError("the noise vectors have no frequency")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    names = sorted(name for name in vectors if name.startswith("onoise_r.") and name.endswith("_thermal"))
    if len(names) < least:
        raise MeasureError(f"the noise run lists {len(names)} kit resistor sources, fewer than {least}")
    index = int(np.argmin(np.abs(np.log10(frequency / at_hz))))
    if abs(math.log10(frequency[index] / at_hz)) > 0.1:
        raise MeasureError(f"the noise run has no point near {at_hz:g} Hz")
    listed = {name for name, _ in elements}
    quiet, dummies = [], []
    for name in names:
        if vectors[name][index] > 0:
            continue
        path = name.removeprefix("onoise_r.").removesuffix("_thermal").lower()
        if path not in listed:
            raise MeasureError(f"{name} has no element in the listing")
        (dummies if shorted_instance(elements, path) else quiet).append(name)
    return {"quiet_resistors": len(quiet), "shorted_resistors": len(dummies), "poly_noise_sources": len(names)}


def bench_noise(folder):
    try:
        vectors = read_raw(folder / "noise_parts.raw")
    except SweepError as error:
        raise MeasureError(str(error)) from error
    return quiet_resistors(vectors, read_listing(folder / "noise_listing.txt"))


BENCHES = {"loop": bench_loop, "ota_loop": bench_ota_loop, "settle": bench_settle, "frame": bench_frame,
           "noise": bench_noise, "powerup": bench_powerup, "wake": bench_wake, "hg": bench_hg,
           "kicker": bench_kicker, "level_block": bench_level_block}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m benches.measure {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        raise SystemExit(f"benches.measure {argv[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
