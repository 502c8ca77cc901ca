import argparse
import json
import subprocess
import sys
from pathlib import Path

from gmid.sweep import SweepError, library

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "gmid" / "tables" / "resistors.json"
MODELS = ("res_high_po_0p35", "res_high_po_1p41")
LENGTHS = (10.0, 40.0)  # um
VOLTAGE = 0.1  # V across each resistor
TIMEOUT = 120


class ResistorError(RuntimeError):
    pass


def deck(lib=None):
    """Two lengths of every model at tt, 27 C, read as end and body resistance."""
    lines = ["* poly resistor lengths at tt, 27 C", f".lib {lib or library()} tt", ".temp 27"]
    names = []
    for model in MODELS:
        for k, length in enumerate(LENGTHS):
            name = f"{model}_{k}"
            lines += [f"v{name} a_{name} 0 {VOLTAGE:g}",
                      f"x{name} a_{name} 0 0 sky130_fd_pr__{model} l={length:g}"]
            names.append(name)
    lines += [".control", "set num_threads=1", "op"]
    for name in names:
        lines.append(f'echo "{name} $&i(v{name})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log_text):
    """Resistance of every model and length from the deck's echo lines."""
    currents = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith(MODELS):
            try:
                currents[words[0]] = float(words[1])
            except ValueError as error:
                raise ResistorError(f"cannot read {line!r}") from error
    table = {}
    for model in MODELS:
        ohms = []
        for k in range(len(LENGTHS)):
            current = currents.get(f"{model}_{k}")
            if current is None or not current < 0:
                raise ResistorError(f"no current through {model} at l = {LENGTHS[k]:g} um")
            ohms.append(VOLTAGE / -current)
        per_um = (ohms[1] - ohms[0]) / (LENGTHS[1] - LENGTHS[0])
        table[model] = {"ohms_per_um": per_um, "end_ohms": ohms[0] - per_um * LENGTHS[0]}
    return table


def build(out=TABLE):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    work = out.parent / "resistors"
    work.mkdir(exist_ok=True)
    (work / "deck.sp").write_text(deck())
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise ResistorError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ResistorError(f"ngspice timed out after {TIMEOUT} s") from error
    if result.returncode != 0:
        raise ResistorError(f"ngspice exited with {result.returncode}: {result.stderr.strip()[:200]}")
    table = parse(result.stdout)
    out.write_text(json.dumps(table, indent=1) + "\n")
    return table


def load(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"no resistor table {path}; run `make gmid-tables` first")
    return json.loads(path.read_text())


def ohms(table, model, length):
    if model not in table:
        raise ResistorError(f"the resistor table has no {model}")
    return table[model]["end_ohms"] + table[model]["ohms_per_um"] * length


def length_for(table, model, target):
    if model not in table:
        raise ResistorError(f"the resistor table has no {model}")
    length = (target - table[model]["end_ohms"]) / table[model]["ohms_per_um"]
    if length <= 0:
        raise ResistorError(f"{model} cannot be as low as {target:g} ohm")
    return round(length, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="end and body resistance of the kit's poly resistors")
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args(argv)
    for model, row in build(args.out).items():
        print(f"{model}: {row['end_ohms']:.1f} ohm of ends, {row['ohms_per_um']:.2f} ohm/um")


if __name__ == "__main__":
    try:
        main()
    except (ResistorError, SweepError) as error:
        sys.exit(f"gmid.resistors: {error}")
