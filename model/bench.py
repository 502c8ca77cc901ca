import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure
from model import refbuf_model as model

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.25  # V, the settle bench's step
LOW, HIGH = 0.3, 0.55
WINDOW = 2e-6  # s, each step's window in the settle bench
PARAMETER_FREQUENCY = 1e6  # Hz, of the admittance runs

# Inner nets of the core, as the schematic names them and as extraction flattens them
EXTRACTED_NETS = {
    "xota.xstage1.tail": "xota.xstage1_tail",
    "xota.xstage1.d1": "xota.xstage1_d1",
    "xota.xstage2.cz": "xota.xstage2_cz",
    "xota.xbias.mleg": "xota.xbias_mleg",
}
OP_NAMES = ["i_tail", "i_inp", "i_inn", "i_cs", "i_load", "vdsat_cs", "vdsat_pair",
            "r_load", "v_refout", "v_out1", "v_tail"]
Y_NAMES = ["tail", "d1", "out1", "cz", "out", "inp", "cl", "vbp", "vbt"]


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


def deck_text(source, header, netlist, nets, params=""):
    """A deck's text with the corner's header and cells included after its title."""
    lines = Path(source).read_text().splitlines()
    body = "\n".join(lines[1:])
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


def wiring_caps(netlist, nets):
    """The extracted core's wiring capacitors, moved onto the replica terminals."""
    if not nets:
        return ""
    onto = {"xstage1_tail": "r_tail", "xstage1_d1": "r_d1", "out1": "r_out1", "xstage2_cz": "r_cz",
            "out": "r_out", "inn": "r_out", "inp": "r_inp", "vbp": "r_vbp", "vbt": "r_vbt"}
    text = Path(netlist).read_text()
    body = text[text.lower().find(".subckt refbuf_ota"):]
    body = body[:body.lower().find(".ends")]
    lines = []
    for number, line in enumerate(body.splitlines()):
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC":
            a, b = (onto.get(word.lower(), "0") for word in words[1:3])
            if a != b:
                lines.append(f"cw{number} {a} {b} {words[3]}")
    if not lines:
        raise BenchError("the extracted core has no wiring capacitors")
    return "* EXTRACTED WIRING\n" + "\n".join(lines)


def core_at(folder, header, netlist, nets, level):
    name = f"core_{level * 100:.0f}"
    text = schematic_sizes(deck_text(ROOT / "model/core_params.sp", header, netlist, nets))
    text = text.replace(".param vref=0.3 ", f".param vref={level} ", 1)
    text = text.replace(".control", wiring_caps(netlist, nets) + "\n\n.control", 1)
    for output in ("core_op.dat", "core_y$k", "core_pair", "core_mirror", "core_stage2"):
        text = text.replace(output, output.replace("core", name, 1))
    run_deck(folder, name, text)

    operating_point = read_row(folder / f"{name}_op.dat", OP_NAMES)
    columns = []
    for k in range(1, 10):
        names = [f"{part}(y_{node})" for node in Y_NAMES for part in ("real", "imag")]
        row = read_row(folder / f"{name}_y{k}", ["frequency"] + names)
        if abs(row["frequency"] - PARAMETER_FREQUENCY) > 1:
            raise BenchError(f"{name}_y{k} is at {row['frequency']:g} Hz")
        columns.append([row[f"real(y_{node})"] + 1j * row[f"imag(y_{node})"] for node in Y_NAMES])
    # rows: the node driven into; columns: the node excited. The load capacitor is run 7.
    admittance = np.array(columns).T
    nodes = [Y_NAMES.index(node) for node in model.NODES]
    laws = {
        "pair": read_law(folder / f"{name}_pair", "i_pair"),
        "mirror": read_law(folder / f"{name}_mirror", "i_diode"),
        "mirror_out": read_law(folder / f"{name}_mirror", "i_mirror"),
        "stage2": read_law(folder / f"{name}_stage2", "i_stage2"),
    }
    core = model.core_from_runs(operating_point, admittance[np.ix_(nodes, nodes)], PARAMETER_FREQUENCY,
                                admittance[Y_NAMES.index("cl"), Y_NAMES.index("cl")], laws)
    return core, operating_point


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

        run_deck(folder, "settle", deck_text(ROOT / "benches/settle.sp", header, netlist, nets))
        transistors = measure.bench_settle(folder)

        rise, rise_time, rise_out = model.settling(core_high, +STEP, WINDOW)
        fall, fall_time, fall_out = model.settling(core_low, -STEP, WINDOW)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model bench: {error}")

    np.savetxt(folder / "model_steps.dat", np.column_stack([rise_time, rise_out + op_high["v_refout"],
                                                            fall_out + op_low["v_refout"]]),
               header="time rise fall", comments="")
    errors = [abs(rise * 1e9 / transistors["rise_ns"] - 1), abs(fall * 1e9 / transistors["fall_ns"] - 1)]
    figures = {
        "rise_ns": transistors["rise_ns"],
        "fall_ns": transistors["fall_ns"],
        "model_rise_ns": rise * 1e9,
        "model_fall_ns": fall * 1e9,
        "settle_error_pct": 100 * max(errors),
        "tail_ua": core_high.i_tail * 1e6,
        "load_ua": core_high.i_stage2 * 1e6,
        "gm_pair_us": core_high.gm_pair * 1e6,
        "gm_stage2_us": core_high.gm_stage2 * 1e6,
        "miller_pf": core_high.c_miller * 1e12,
        "out1_pf": core_high.c_out1 * 1e12,
        "out_pf": core_high.c_out * 1e12,
        "rz_kohm": core_high.r_zero / 1e3,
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
