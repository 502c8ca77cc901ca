import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from benches import measure
from model import refbuf_model as model

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.25  # V, the settle bench's step
LOW, HIGH = 0.3, 0.55
WINDOW = 2e-6  # s, each step's window in the settle bench
PARAMETER_FREQUENCY = 1e6  # Hz, of the admittance runs
CLOCK_PERIOD = 100e-9  # s, the bench clock, high for the first half of each period
NOISE_BAND = (1.0, 10e6)  # Hz

# Level change in model/level.sp, from the CLK edges that apply HG
TAP = 4  # the slowest tap, which the level decks select
HG_RISE, HG_FALL = 100e-9, 400e-9  # s
LEVEL_WINDOW = 300e-9  # s, after each edge
NEW_DELAY = 1e-9  # s, the new select starts to move, as the sequencer's clock-to-output
OLD_DELAY = 1e-9  # s, the old select, on the same edge
SELECT_EDGE = 0.2e-9  # s
LEVEL_STATES = ["direct", "both", "tap"]  # the mux states of model/level_params.sp

# Inner nets of the core, as the schematic names them and as extraction flattens them
EXTRACTED_NETS = {
    "xota.xstage1.tail": "xota.xstage1_tail",
    "xota.xstage1.d1": "xota.xstage1_d1",
    "xota.xstage2.cz": "xota.xstage2_cz",
    "xota.xbias.mleg": "xota.xbias_mleg",
}

# Extracted nets, and the replica terminals that take their wiring capacitance
CORE_WIRING = {"xstage1_tail": "r_tail", "xstage1_d1": "r_d1", "out1": "r_out1", "xstage2_cz": "r_cz",
               "out": "r_out", "inn": "r_out", "inp": "r_inp", "vbp": "r_vbp", "vbt": "r_vbt"}
WAKE_WIRING = {"pd": "r_pd", "pdb": "r_pdb", "pdi": "r_pdi", "ibias": "r_ib", "vbn": "r_vbn"}
KICKER_WIRING = {"gate": "r_ib", "dp": "r_dp", "dt": "r_dt"}
OP_NAMES = ["v_tail", "v_d1", "v_out1", "v_cz", "v_refout", "v_refin", "v_vbp", "v_vbt", "v_ibias", "v_vbn",
            "v_mleg", "v_mleg2", "v_vdd", "i_bias"]
DEVICE_NAMES = ["i_tail", "i_inp", "i_inn", "i_cs", "i_load", "vdsat_cs", "vdsat_pair", "gm_pair", "gm_mirror",
                "r_load"]
Y_NAMES = ["tail", "d1", "out1", "cz", "out", "inp", "cl", "vbp", "vbt"]
WAKE_Y_NAMES = ["pd", "pdb", "pdi", "ib", "vbn", "dp", "dt"]
CHANNEL_NAMES = [[f"c_{row}{column}" for column in "dgs"] for row in "dgs"]  # input device, drain, gate and source

# Operating-point voltage of each replica terminal, and the model's node it stands for
CORE_TERMINALS = {"v_tail": "tail", "v_d1": "d1", "v_out1": "out1", "v_cz": "cz", "v_refout": "out",
                  "v_refin": "inp", "v_vbp": "vbp", "v_vbt": "vbt"}
HELD_TERMINALS = ["v_ibias", "v_mleg", "v_mleg2"]
WAKE_TERMINALS = ["v_ibias", "v_vbn", "v_vbp", "v_vbt", "v_mleg"]

# The kit's threshold mismatch per device, V um
MISMATCH = {"pair": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", "mirror": "sw_mm_vth0_sky130_fd_pr__nfet_01v8"}


class BenchError(RuntimeError):
    pass


# SIMULATOR RUNS
def read_row(path, names):
    """The one row of an ngspice wrdata file of scalars, written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise BenchError(f"{path.name} has {len(lines)} lines, expected a header and one row")
    header = [word.lower() for word in lines[0]]
    if len(header) != len(lines[1]):
        raise BenchError(f"{path.name} has {len(lines[1])} values for {len(header)} columns")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from error
    row = dict(zip(header, values))
    missing = [name for name in names if name.lower() not in row]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    if not all(np.isfinite(row[name.lower()]) for name in names):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return {name: row[name.lower()] for name in names}


def read_law(path, name):
    data = measure.read_columns(path, ["sweep", name])
    return model.Law(data["sweep"], data[name])


def read_curve(path, name):
    data = measure.read_columns(path, ["voltage", name])
    return model.Curve(data["voltage"], data[name])


def read_appended(path, names):
    """Columns of a wrdata file that ngspice appended to once a run, repeating its header each time."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no rows")
    header = [word.lower() for word in lines[0]]
    rows = [words for words in lines[1:] if [word.lower() for word in words] != header]
    try:
        data = np.array([[float(word) for word in words] for words in rows if len(words) == len(header)])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from error
    if len(data) != len(rows):
        raise BenchError(f"{path.name} has a row of the wrong length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    return {name: data[:, header.index(name.lower())] for name in names}


def read_admittances(folder, stem, names):
    """Admittance matrices by share, from one appended wrdata file per excited node.

    Rows are the node driven into and columns the node excited. Every file
    must hold the same shares in the same order.
    """
    columns, shares = [], None
    for k in range(1, len(names) + 1):
        table = read_appended(folder / f"{stem}{k}", ["frequency", "share"] + [f"{part}(y_{node})" for node in names
                                                                               for part in ("real", "imag")])
        if np.any(np.abs(table["frequency"] - PARAMETER_FREQUENCY) > 1):
            raise BenchError(f"{stem}{k} is not all at {PARAMETER_FREQUENCY:g} Hz")
        if shares is None:
            shares = table["share"]
        elif table["share"].shape != shares.shape or np.any(table["share"] != shares):
            raise BenchError(f"{stem}{k} holds other shares than {stem}1")
        columns.append([table[f"real(y_{node})"] + 1j * table[f"imag(y_{node})"] for node in names])
    if np.count_nonzero(shares == 0) != 1:
        raise BenchError(f"{stem}1 holds no single run at the operating point")
    # axes: share, node driven into, node excited
    return shares, np.transpose(np.array(columns), (2, 1, 0))


def swing_curves(shares, admittances, levels, starts, names):
    """Each swinging node's own capacitance against its voltage, along its way from start to its level."""
    omega = 2 * math.pi * PARAMETER_FREQUENCY
    curves = {}
    for node, start in starts.items():
        k = names.index(node)
        voltage = levels[node] + shares * (start - levels[node])
        order = np.argsort(voltage)
        capacitance = admittances[:, k, k].imag / omega
        if np.any(capacitance <= 0):
            raise BenchError(f"{node} has no capacitance somewhere on its swing")
        curves[node] = model.Curve(voltage[order], capacitance[order])
    return curves


def deck_text(source, header, netlist, nets, params=""):
    """A deck's text with the corner's header and cells included after its title."""
    lines = Path(source).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for schematic, extracted in nets.items():
        body = body.replace(schematic, extracted)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", params, body, ""])


def schematic_sizes(text):
    """Fill each {{BLOCK DEVICE}} with that device's model and sizes from ip/BLOCK.spice."""

    def device(match):
        block, name = match.groups()
        path = ROOT / "ip" / f"{block}.spice"
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].lower() == name.lower():
                models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
                if len(models) != 1:
                    raise BenchError(f"{path.name}: {name} names no single kit device")
                return " ".join(words[models[0]:])
        raise BenchError(f"{path.name} has no device {name}")

    return re.sub(r"\{\{(\w+) (\w+)\}\}", device, text)


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True, timeout=1800)
    messages = log.read_text(errors="replace") if log.is_file() else ""
    fatal = [line for line in messages.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line.lower()]
    if result.returncode != 0 or fatal:
        detail = (fatal or result.stderr.strip().splitlines() or ["no message"])[0]
        raise BenchError(f"ngspice {deck.name} failed (status {result.returncode}): {detail}")


def core_nets(netlist):
    """Net names for the core as this netlist has it: extracted or schematic."""
    text = Path(netlist).read_text()
    body = text[text.lower().find(".subckt refbuf_ota"):]
    body = body[:body.lower().find(".ends")]
    if re.search(r"^xstage1\s", body, re.IGNORECASE | re.MULTILINE):
        return {}
    if "xstage1_tail" not in body:
        raise BenchError("the netlist's refbuf_ota is neither the schematic nor the extracted core")
    return dict(EXTRACTED_NETS)


def cell_body(netlist, cell):
    text = Path(netlist).read_text()
    start = text.lower().find(f".subckt {cell}")
    if start < 0:
        raise BenchError(f"the netlist has no {cell}")
    body = text[start:]
    return body[:body.lower().find(".ends")]


def moved_caps(netlist, cell, onto, tag):
    """The plain capacitors of one cell, moved onto replica terminals. Nets that onto leaves out are ground."""
    lines = []
    for number, line in enumerate(cell_body(netlist, cell).splitlines()):
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC":
            a, b = (onto.get(word.lower(), "0") for word in words[1:3])
            if a != b:
                lines.append(f"cw{tag}{number} {a} {b} {words[3]}")
    return lines


def wiring_caps(netlist, nets, onto):
    """The extracted core's wiring capacitors, moved onto the replica terminals."""
    if not nets:
        return ""
    lines = moved_caps(netlist, "refbuf_ota", onto, "ota")
    if not lines:
        raise BenchError("the extracted core has no wiring capacitors")
    return "* EXTRACTED WIRING\n" + "\n".join(lines)


def core_at(folder, header, netlist, nets, level):
    """The core at REFIN = level, from its operating point and its replicas held there."""
    name = f"core_{level * 100:.0f}"
    text = deck_text(ROOT / "model/core_op.sp", header, netlist, nets)
    text = text.replace(".param vref=0.3", f".param vref={level}", 1)
    run_deck(folder, f"{name}_op", text.replace("core_op.dat", f"{name}_op.dat"))
    operating_point = read_row(folder / f"{name}_op.dat", OP_NAMES)

    params = ".param " + " ".join(f"{key}={operating_point[key]:.9g}" for key in [*CORE_TERMINALS, *HELD_TERMINALS])
    text = schematic_sizes(deck_text(ROOT / "model/core_params.sp", header, netlist, nets, params))
    text = text.replace(".control", wiring_caps(netlist, nets, CORE_WIRING) + "\n\n.control", 1)
    for stem in folder.glob(f"{name}_y*"):
        stem.unlink()
    run_deck(folder, name, text.replace("core_", f"{name}_"))
    operating_point.update(read_row(folder / f"{name}_devices.dat", DEVICE_NAMES))

    shares, admittances = read_admittances(folder, f"{name}_y", Y_NAMES)
    admittance = admittances[np.flatnonzero(shares == 0)[0]]
    nodes = [Y_NAMES.index(node) for node in model.NODES]
    laws = {
        "pair": read_law(folder / f"{name}_pair", "i_pair"),
        "mirror": read_law(folder / f"{name}_mirror", "i_diode"),
        "mirror_out": read_law(folder / f"{name}_mirror", "i_mirror"),
        "stage2": read_law(folder / f"{name}_stage2", "i_stage2"),
        "load": read_law(folder / f"{name}_vbp", "i_load"),
        "vbp_diode": read_law(folder / f"{name}_vbp", "i_pdiode"),
        "tail": read_law(folder / f"{name}_vbt", "i_tail"),
        "vbt_diode": read_law(folder / f"{name}_vbt", "i_tdiode"),
    }
    levels = {node: operating_point[key] for key, node in CORE_TERMINALS.items()}
    vdd = operating_point["v_vdd"]
    # The tail's own capacitance is mostly in the channels on it, which follow their devices instead.
    starts = {"d1": 0.0, "out1": 0.0, "cz": 0.0, "out": 0.0, "vbp": vdd, "vbt": vdd}
    swings = swing_curves(shares, admittances, levels, starts, Y_NAMES)
    pair = measure.read_columns(folder / f"{name}_pair", ["sweep", *(entry for row in CHANNEL_NAMES for entry in row)])
    channel = model.Channel(pair["sweep"], [[pair[entry] for entry in row] for row in CHANNEL_NAMES])
    core = model.core_from_runs(operating_point, admittance[np.ix_(nodes, nodes)], PARAMETER_FREQUENCY,
                                admittance[Y_NAMES.index("cl"), Y_NAMES.index("cl")], laws, levels, swings,
                                model.Curve(pair["sweep"], -pair["c_gs"]), channel)
    return core, operating_point


def wake_at(folder, header, netlist, nets, operating_point):
    """The PD buffer, the mirror's input and the kicker, at the core's operating point."""
    params = ".param " + " ".join(f"{key}={operating_point[key]:.9g}" for key in WAKE_TERMINALS)
    text = schematic_sizes(deck_text(ROOT / "model/wake_params.sp", header, netlist, nets, params))
    wiring = [wiring_caps(netlist, nets, WAKE_WIRING), "* KICKER WIRING"]
    wiring += moved_caps(netlist, "refbuf_kicker", KICKER_WIRING, "kicker")
    text = text.replace(".control", "\n".join(wiring) + "\n\n.control", 1)
    for stem in folder.glob("wake_y*"):
        stem.unlink()
    run_deck(folder, "wake_params", text)

    vdd = operating_point["v_vdd"]
    shares, admittances = read_admittances(folder, "wake_y", WAKE_Y_NAMES)
    levels = {"pd": 0.3 * vdd, "pdb": vdd, "pdi": 0.0, "ib": operating_point["v_ibias"],
              "vbn": operating_point["v_vbn"], "dp": operating_point["v_vbp"], "dt": operating_point["v_vbt"]}
    starts = {"pdb": 0.0, "pdi": vdd, "ib": 0.0, "vbn": 0.0, "dp": vdd, "dt": vdd}
    curves = swing_curves(shares, admittances, levels, starts, WAKE_Y_NAMES)
    asleep = np.flatnonzero(shares == 1)
    if asleep.size != 1:
        raise BenchError("wake_y1 holds no single run in power-down")
    omega = 2 * math.pi * PARAMETER_FREQUENCY
    coupling = -admittances[asleep[0], WAKE_Y_NAMES.index("pdb"), WAKE_Y_NAMES.index("pd")].imag / omega
    if not coupling > 0:
        raise BenchError("PD does not couple into PDB; the admittance columns are not those of the wake deck")

    trip = measure.read_columns(folder / "wake_trip", ["voltage", "output"])
    crossings = measure.crossings(trip["voltage"], trip["output"], vdd / 2, -1)
    if len(crossings) != 1:
        raise BenchError(f"the PD buffer's second stage crosses half the supply {len(crossings)} times")
    switch = measure.read_columns(folder / "wake_switch", ["voltage", "g_vbp", "g_vbt"])
    buffer = model.PdBuffer(
        vdd=vdd, c_pdb=curves["pdb"], c_pd_pdb=coupling, c_pdi=curves["pdi"],
        first=read_curve(folder / "wake_first", "i_first"),
        second=read_curve(folder / "wake_second", "i_second"),
        trip=crossings[0],
    )
    return model.Wake(
        buffer=buffer,
        i_bias=operating_point["i_bias"],
        r_cascode=(operating_point["v_ibias"] - operating_point["v_vbn"]) / operating_point["i_bias"],
        c_ibias=curves["ib"],
        c_vbn=curves["vbn"],
        unit=read_law(folder / "wake_unit", "i_unit"),
        v_ibias=operating_point["v_ibias"],
        v_vbn=operating_point["v_vbn"],
        c_dp=curves["dp"],
        c_dt=curves["dt"],
        vbp_switch=model.Switch(switch["voltage"], switch["g_vbp"]),
        vbt_switch=model.Switch(switch["voltage"], switch["g_vbt"]),
    )


def level_at(folder, header, netlist, nets, source=LOW):
    """The string, the foot and the mux switches, from replicas and from the block at REFIN = source.

    The block itself must put INP where the replicas' units do, with the
    direct path alone and with the tap alone.
    """
    text = schematic_sizes(deck_text(ROOT / "model/level_params.sp", header, netlist, nets, f".param vref={source}"))
    for name in ("level_op", "level_z"):
        (folder / name).unlink(missing_ok=True)
    run_deck(folder, "level_params", text)
    devices = read_row(folder / "level_devices.dat", [f"r_u{k}" for k in range(1, 9)] + ["r_foot"])
    switch = measure.read_columns(folder / "level_switch", ["voltage", "g_direct", "g_tap"])
    states = read_appended(folder / "level_op", ["state", "v_inp"])
    impedance = read_appended(folder / "level_z", ["state", "real(z_inp)", "imag(z_inp)"])
    if list(states["state"]) != list(range(len(LEVEL_STATES))) or list(impedance["state"]) != list(states["state"]):
        raise BenchError("level_params did not run each mux state once, in order")

    units = tuple(devices[f"r_u{k}"] for k in range(1, 9))
    if min(units) <= 0 or devices["r_foot"] <= 0:
        raise BenchError("a string unit or the foot has no positive resistance")
    omega = 2 * math.pi * PARAMETER_FREQUENCY
    admittance = 1 / (impedance["real(z_inp)"] + 1j * impedance["imag(z_inp)"])
    capacitance = dict(zip(LEVEL_STATES, admittance.imag / omega))
    level = model.Level(
        units=units, r_foot=devices["r_foot"],
        direct=model.Curve(switch["voltage"], switch["g_direct"]),
        tap=model.Curve(switch["voltage"], switch["g_tap"]),
        c_direct=capacitance["direct"], c_both=capacitance["both"], c_tap=capacitance["tap"],
    )

    expected = {"direct": source, "tap": source * model.tap_ratio(level, TAP)}
    for state, v_inp in zip(LEVEL_STATES, states["v_inp"]):
        if state in expected and abs(v_inp / expected[state] - 1) > 1e-3:
            raise BenchError(f"the level block puts INP at {v_inp:.5g} V with the {state} path, where its units "
                             f"put it at {expected[state]:.5g} V")
    return level


# TRANSISTOR RUNS
def transistor_level(path):
    """Each HG change's settling and its switches' gates crossing half the supply, from its CLK edge, s.

    Returns the rise and the fall, each as the settling of REFOUT to 1 mV and
    the instants at which the new path closes and the old one opens.
    """
    data = measure.read_columns(path, ["time", "v(vdd_pin)", "v(xlevel.gate8)", "v(xlevel.gate4)", "v(refout)"])
    time, refout = data["time"], data["v(refout)"]
    half = float(np.median(data["v(vdd_pin)"])) / 2
    changes = []
    for edge, new, old in ((HG_RISE, "v(xlevel.gate4)", "v(xlevel.gate8)"), (HG_FALL, "v(xlevel.gate8)", "v(xlevel.gate4)")):
        instants = []
        for gate, direction in ((new, +1), (old, -1)):
            found = [t for t in measure.crossings(time, data[gate], half, direction) if edge < t < edge + LEVEL_WINDOW]
            if len(found) != 1:
                raise BenchError(f"{Path(path).name}: {gate} crosses half the supply {len(found)} times after the edge "
                                 f"at {edge * 1e9:g} ns, expected once")
            instants.append(found[0] - edge)
        changes.append((measure.settle_time(time, refout, edge, edge + LEVEL_WINDOW), *instants))
    return changes


def transistor_wake(path):
    """PD falling to PDI falling and to REFOUT staying within 1 mV of its final value, s."""
    data = measure.read_columns(path, ["time", "v(pd)", "v(pdi)", "v(refout)"])
    time = data["time"]
    half = float(data["v(pd)"][0]) / 2
    falls = measure.crossings(time, data["v(pd)"], half, -1)
    if len(falls) != 1:
        raise BenchError(f"{Path(path).name} has {len(falls)} falling edges of PD, expected one")
    buffered = [edge for edge in measure.crossings(time, data["v(pdi)"], half, -1) if edge > falls[0]]
    if not buffered:
        raise BenchError(f"{Path(path).name}: PDI never falls after PD")
    return buffered[0] - falls[0], measure.settle_time(time, data["v(refout)"], falls[0], float(time[-1]))


def noise_density(path):
    data = measure.read_columns(path, ["frequency", "inoise_spectrum"])
    frequency, density = data["frequency"], data["inoise_spectrum"]
    if frequency[0] > NOISE_BAND[0] * 1.01 or frequency[-1] < NOISE_BAND[1] * 0.99 or np.any(density <= 0):
        raise BenchError(f"{Path(path).name} does not cover {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz with a density")
    return frequency, density


def spectrum_noise(path):
    """RMS of an output noise spectrum over the band, V."""
    data = measure.read_columns(path, ["frequency", "onoise_spectrum"])
    frequency, density = data["frequency"], data["onoise_spectrum"]
    if frequency[0] > NOISE_BAND[0] * 1.01 or frequency[-1] < NOISE_BAND[1] * 0.99 or np.any(density <= 0):
        raise BenchError(f"{Path(path).name} does not cover {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz with a density")
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    return math.sqrt(float(np.trapezoid(density[band] ** 2, frequency[band])))


# DESIGN DATA
def corner_temperature(header):
    found = re.findall(r"^\.temp\s+([-+0-9.eE]+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the corner's header sets .temp {len(found)} times, expected once")
    return float(found[0])


def kick_length(deck=ROOT / "model/wake.sp"):
    """PD falling to KICK falling in the wake deck, s."""
    found = re.findall(r"^\.param\b.*\bkick=([0-9.]+)n\b", Path(deck).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{Path(deck).name} sets kick in ns {len(found)} times, expected once")
    return float(found[0]) * 1e-9


def sequencer_counts(path=ROOT / "rtl/refbuf_seq.sv"):
    """N_KICK and N_WAIT as the sequencer's RTL sets them."""
    text = Path(path).read_text()
    counts = []
    for name in ("N_KICK", "N_WAIT"):
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise BenchError(f"{Path(path).name} sets {name} {len(found)} times, expected once")
        counts.append(int(found[0]))
    return tuple(counts)


def mismatch_coefficients(header):
    """The kit's threshold mismatch per device, V um, from its global model parameters that the header includes."""
    files = [Path(line.split(None, 1)[1].strip().strip("\"'")) for line in Path(header).read_text().splitlines()
             if line.lower().startswith(".include") and line.rstrip().endswith("models_global.spice")]
    if len(files) != 1 or not files[0].is_file():
        raise BenchError("the corner's header includes no readable models_global.spice")
    text = files[0].read_text()
    coefficients = {}
    for device, name in MISMATCH.items():
        found = re.findall(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{files[0].name} sets {name} {len(found)} times, expected once")
        coefficients[device] = float(found[0])
    return coefficients


def device_area(block, name):
    """W times L of one device of the schematic, um2."""
    words = dict(word.split("=", 1) for word in schematic_sizes(f"{{{{{block} {name}}}}}").split()[1:] if "=" in word)
    try:
        return float(words["w"]) * float(words["l"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"{block} {name} has no plain w and l") from error


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SystemExit(f"model bench: {error.args[0]} is not set")
    try:
        nets = core_nets(netlist)
        core_high, op_high = core_at(folder, header, netlist, nets, HIGH)
        core_low, op_low = core_at(folder, header, netlist, nets, LOW)
        wake = wake_at(folder, header, netlist, nets, op_high)

        run_deck(folder, "settle", deck_text(ROOT / "benches/settle.sp", header, netlist, nets))
        transistors = measure.bench_settle(folder)
        kick = kick_length()
        run_deck(folder, "wake", deck_text(ROOT / "model/wake.sp", header, netlist, nets))
        lag_high, wake_high = transistor_wake(folder / "wake_high.dat")
        _, wake_low = transistor_wake(folder / "wake_low.dat")
        run_deck(folder, "noise", deck_text(ROOT / "model/noise.sp", header, netlist, nets))
        frequency, density = noise_density(folder / "noise_density.dat")

        # Each step settles through the level block's direct path, taken at its final level.
        level_high = level_at(folder, header, netlist, nets, HIGH)
        level = level_at(folder, header, netlist, nets, LOW)
        rise, rise_time, rise_out = model.settling(model.direct_path(core_high, level_high, HIGH), +STEP, WINDOW)
        fall, fall_time, fall_out = model.settling(model.direct_path(core_low, level, LOW), -STEP, WINDOW)

        lag = model.pd_lag(wake.buffer)
        high_time, high_out = model.wake_response(core_high, wake, kick)
        low_time, low_out = model.wake_response(core_low, wake, kick)
        model_high = model.settle_time(high_time, high_out)
        model_low = model.settle_time(low_time, low_out)
        window = model.ready_window(lag, *sequencer_counts(), CLOCK_PERIOD)

        coefficients = mismatch_coefficients(header)
        areas = {"pair": device_area("refbuf_stage1", "xinp"), "mirror": device_area("refbuf_stage1", "xmird")}
        offsets = [model.offset_sigma(areas["pair"], areas["mirror"], coefficients["pair"], coefficients["mirror"],
                                      op["gm_mirror"] / op["gm_pair"]) for op in (op_high, op_low)]

        band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        noise = model.output_noise(frequency[band], density[band], model.closed_loop(core_low, frequency[band]))

        # SECOND LEVEL
        taps = {source: source * model.tap_ratio(level, TAP) for source in (LOW, HIGH)}
        tap_cores = {source: core_at(folder, header, netlist, nets, taps[source]) for source in (LOW, HIGH)}
        direct_cores = {LOW: (core_low, op_low), HIGH: (core_high, op_high)}

        timing = {"rise": HG_RISE, "fall": HG_FALL, "stop": HG_FALL + LEVEL_WINDOW, "new_delay": NEW_DELAY,
                  "old_delay": OLD_DELAY, "edge": SELECT_EDGE}
        params = ".param " + " ".join(f"{name}={value:.6g}" for name, value in timing.items())
        run_deck(folder, "level", deck_text(ROOT / "model/level.sp", header, netlist, nets, params))
        level_times, overlaps = {}, []
        for source, name in ((LOW, "low"), (HIGH, "high")):
            changes = transistor_level(folder / f"level_{name}.dat")

            # The mux switches change as their gates cross half the supply, and
            # the foot halfway through the tap select's own edge.
            for direction, (core, op), (settled, close, open_at), delay in zip(
                    ("rise", "fall"), (tap_cores[source], direct_cores[source]), changes, (NEW_DELAY, OLD_DELAY)):
                time, out = model.level_change(core, level, TAP, source, op["v_refin"], direction == "rise", close,
                                               open_at, delay + SELECT_EDGE / 2, LEVEL_WINDOW)
                level_times[f"hg_{direction}_{name}_ns"] = settled
                level_times[f"model_hg_{direction}_{name}_ns"] = model.settle_time(time, out)
                overlaps.append(open_at - close)

        # noise with HG high, REFIN at its low end
        temperature = corner_temperature(header)
        text = deck_text(ROOT / "model/noise.sp", header, netlist, nets)
        if ".param vref=0.3" not in text:
            raise BenchError("model/noise.sp has no line .param vref=0.3 to move to the tap")
        text = text.replace(".param vref=0.3", f".param vref={taps[LOW]:.6g}", 1)
        run_deck(folder, "noise_tap", text.replace("noise_density.dat", "noise_tap_density.dat"))
        tap_frequency, tap_density = noise_density(folder / "noise_tap_density.dat")
        run_deck(folder, "level_noise", deck_text(ROOT / "model/level_noise.sp", header, netlist, nets))
        level_noise = spectrum_noise(folder / "level_noise.dat")
        inp = read_row(folder / "level_inp.dat", ["frequency", "imag(y_inp)"])

        core_tap, _ = tap_cores[LOW]
        _, r_tap = model.inp_source(level, TAP, LOW, False, True, True)
        capacitance = core_tap.capacitance.copy()
        capacitance[model.INP, model.INP] += level.c_tap
        driven = replace(core_tap, r_source=r_tap, capacitance=capacitance)
        band = (tap_frequency >= NOISE_BAND[0]) & (tap_frequency <= NOISE_BAND[1])
        tap_frequency = tap_frequency[band]
        # The OTA's own density, less the bench's 1 kOhm source that the noise run refers it through
        own = np.sqrt(tap_density[band] ** 2 - model.resistor_density(level.r_source, temperature) ** 2)
        ota_noise = model.output_noise(tap_frequency, own, model.closed_loop(driven, tap_frequency))
        tap_noise = model.output_noise(tap_frequency,
                                       np.full(tap_frequency.size, model.resistor_density(r_tap, temperature)),
                                       model.source_response(driven, tap_frequency))
        model_inp = model.input_admittance(core_tap, PARAMETER_FREQUENCY)[0].imag / (2 * math.pi * PARAMETER_FREQUENCY)
        dc_gain = min(abs(model.loop_gain(core, 1.0)[0]) for core, _ in tap_cores.values())
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model bench: {error}")

    np.savetxt(folder / "model_steps.dat", np.column_stack([rise_time, rise_out + op_high["v_refout"],
                                                            fall_out + op_low["v_refout"]]),
               header="time rise fall", comments="")
    np.savetxt(folder / "model_wake.dat", np.column_stack([high_time, high_out, np.interp(high_time, low_time, low_out)]),
               header="time high low", comments="")
    errors = [abs(rise * 1e9 / transistors["rise_ns"] - 1), abs(fall * 1e9 / transistors["fall_ns"] - 1)]
    wake_errors = [abs(model_high / wake_high - 1), abs(model_low / wake_low - 1)]
    figures = {
        "rise_ns": transistors["rise_ns"],
        "fall_ns": transistors["fall_ns"],
        "model_rise_ns": rise * 1e9,
        "model_fall_ns": fall * 1e9,
        "rise_error_pct": 100 * errors[0],
        "fall_error_pct": 100 * errors[1],
        "settle_error_pct": 100 * max(errors),
        "wake_high_ns": wake_high * 1e9,
        "wake_low_ns": wake_low * 1e9,
        "model_wake_high_ns": model_high * 1e9,
        "model_wake_low_ns": model_low * 1e9,
        "wake_error_pct": 100 * max(wake_errors),
        "pd_lag_ns": lag_high * 1e9,
        "model_pd_lag_ns": lag * 1e9,
        "model_ready_min_ns": window["ready"][0] * 1e9,
        "model_ready_max_ns": window["ready"][1] * 1e9,
        "model_ready_lost_edge_ns": window["ready_lost_edge"] * 1e9,
        "offset_sigma_mv": max(offsets) * 1e3,
        "noise_uvrms": noise * 1e6,
        "noise_density_1khz_nv": float(np.exp(np.interp(math.log(1e3), np.log(frequency), np.log(density)))) * 1e9,
        "noise_density_1mhz_nv": float(np.exp(np.interp(math.log(1e6), np.log(frequency), np.log(density)))) * 1e9,
        "tail_ua": core_high.i_tail * 1e6,
        "load_ua": core_high.i_stage2 * 1e6,
        "gm_pair_us": core_high.gm_pair * 1e6,
        "gm_stage2_us": core_high.gm_stage2 * 1e6,
        "miller_pf": core_high.c_miller * 1e12,
        "out1_pf": core_high.c_out1 * 1e12,
        "out_pf": core_high.c_out * 1e12,
        "rz_kohm": core_high.r_zero / 1e3,
        "direct_switch_ohm": 1 / float(level_high.direct(HIGH)),
        "direct_inp_ff": level_high.c_direct * 1e15,
    }
    small = model.two_pole(core_high)
    slew = model.slew_rates(core_high)
    figures.update({
        "gbw_mhz": small["gbw_hz"] / 1e6,
        "p2_mhz": small["p2_hz"] / 1e6,
        "zero_mhz": small["zero_hz"] / 1e6,
        "slew_rise_v_per_us": slew["rise"] / 1e6,
        "slew_fall_v_per_us": slew["fall"] / 1e6,
    })

    ratios = [model.level_ratio(level, k, dc_gain) / (k / 8) - 1 for k in (7, 6, 5, 4)]
    level_errors = [abs(level_times[f"model_{name}"] / level_times[name] - 1)
                    for name in level_times if not name.startswith("model_")]
    inp_pf = inp["imag(y_inp)"] / (2 * math.pi * inp["frequency"]) * 1e12
    figures.update({name: value * 1e9 for name, value in level_times.items()})
    figures["overlap_min_ns"] = min(overlaps) * 1e9
    figures.update({
        "level_error_pct": 100 * max(level_errors),
        "level_noise_uvrms": level_noise * 1e6,
        "model_level_noise_uvrms": math.hypot(ota_noise, tap_noise) * 1e6,
        "model_tap_noise_uvrms": tap_noise * 1e6,
        "model_ratio_error_pct": 100 * max(ratios, key=abs),
        "unit_kohm": float(np.mean(level.units[:-1])) / 1e3,
        "top_unit_kohm": level.units[-1] / 1e3,
        "foot_ohm": level.r_foot,
        "mux_ohm": 1 / float(level.tap(taps[LOW])),
        "tap_kohm": model.tap_resistance(level, TAP) / 1e3,
        "inp_pf": inp_pf,
        "model_inp_pf": model_inp * 1e12,
        "level_block_ff": level.c_tap * 1e15,
        "model_tap_tau_ns": r_tap * (model_inp + level.c_tap) * 1e9,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"model bench: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
