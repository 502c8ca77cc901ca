import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gmid import resistors, tables
from gmid.sweep import CORNERS, DEVICES

ROOT = Path(__file__).resolve().parent.parent
DEVICE_FILE = ROOT / "gmid" / "devices.toml"
GRID = 0.01  # um
MIN_FINGER = 0.42  # um, narrowest bin of the 1.8 V devices

# Contacted source or drain strip, gate edge to diffusion edge
STRIP = 0.29  # um

# The tables hold 10 um fingers. Below 7 um the model bins change, and pfet_01v8_lvt
# then loses 10 to 20 percent of its ID/W, so such devices are flagged in the report.
NARROW_FINGER = 7.0  # um

SIZED_KEYS = {"cell", "name", "model", "corner", "gmid", "l", "id", "vds"}
SIZED_OPTIONAL = {"nf", "area_min", "why"}
FIXED_KEYS = {"cell", "name", "model", "w", "l", "rule"}
FIXED_OPTIONAL = {"nf", "why"}
RESISTOR_KEYS = {"cell", "name", "model", "ohms", "why"}
RESISTOR_TOLERANCE = 0.01  # of the designed resistance


class SizingError(RuntimeError):
    pass


@dataclass
class Size:
    cell: str
    name: str
    model: str
    l: float
    w: float
    nf: int
    corner: str = ""
    gmid: float = math.nan
    id: float = math.nan
    vds: float = math.nan
    gm: float = math.nan
    gain: float = math.nan
    ft: float = math.nan
    vdsat: float = math.nan
    vgs: float = math.nan
    rule: str = ""
    why: str = ""

    @property
    def fixed(self):
        return bool(self.rule)


# DEVICE FILE
def read_devices(path=DEVICE_FILE):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no device file {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("device", [])
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error
    if not entries:
        raise SizingError(f"{path} lists no [[device]]")
    seen = set()
    for number, entry in enumerate(entries, 1):
        check_entry(entry, f"{path.name} device {number}")
        key = (entry["cell"], entry["name"].lower())
        if key in seen:
            raise SizingError(f"{path.name}: {entry['cell']} {entry['name']} is listed twice")
        seen.add(key)
    return entries


def check_entry(entry, label):
    if "cell" in entry and "name" in entry:
        label = f"{label} ({entry['cell']} {entry['name']})"
    required, optional = (FIXED_KEYS, FIXED_OPTIONAL) if "rule" in entry else (SIZED_KEYS, SIZED_OPTIONAL)
    missing = sorted(required - entry.keys())
    if missing:
        raise SizingError(f"{label} lacks {', '.join(missing)}")
    unknown = sorted(entry.keys() - required - optional)
    if unknown:
        raise SizingError(f"{label} has unknown key {', '.join(unknown)}")
    if entry["model"] not in DEVICES:
        raise SizingError(f"{label}: unknown model {entry['model']!r} (known: {', '.join(sorted(DEVICES))})")
    corners = entry.get("corner", [])
    for corner in [corners] if isinstance(corners, str) else corners:
        if corner not in CORNERS:
            raise SizingError(f"{label}: unknown corner {corner!r}")
    if isinstance(corners, list) and not corners and "rule" not in entry:
        raise SizingError(f"{label}: corner list is empty")
    numbers = ("w", "l", "area_min") if "rule" in entry else ("gmid", "l", "id", "vds", "area_min")
    for key in numbers:
        if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)) or entry[key] <= 0):
            raise SizingError(f"{label}: {key} must be a positive number")
    nf = entry.get("nf", 1)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SizingError(f"{label}: nf must be a positive integer")


def read_resistors(path=DEVICE_FILE):
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("resistor", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    seen = set()
    for number, entry in enumerate(entries, 1):
        label = f"{path.name} resistor {number}"
        if entry.keys() != RESISTOR_KEYS:
            raise SizingError(f"{label} must have exactly the keys {', '.join(sorted(RESISTOR_KEYS))}")
        if isinstance(entry["ohms"], bool) or not isinstance(entry["ohms"], (int, float)) or entry["ohms"] <= 0:
            raise SizingError(f"{label}: ohms must be a positive number")
        key = (entry["cell"], entry["name"].lower())
        if key in seen:
            raise SizingError(f"{path.name}: {entry['cell']} {entry['name']} is listed twice")
        seen.add(key)
    return entries


# SIZING
def snap(value):
    return round(round(value / GRID) * GRID, 2)


def size_at(entry, table):
    point = table.lookup(entry["gmid"], entry["l"], entry["vds"])
    nf = entry.get("nf", 1)
    finger = snap(entry["id"] / point["id_w"] / nf)
    return finger, point


def size_device(entry, load=tables.load):
    """Width of one devices.toml entry; a list of corners keeps the widest result."""
    nf = entry.get("nf", 1)
    label = f"{entry['cell']} {entry['name']}"
    if "rule" in entry:
        return Size(entry["cell"], entry["name"], entry["model"], float(entry["l"]),
                    float(entry["w"]), nf, rule=entry["rule"], why=entry.get("why", ""))

    corners = entry["corner"]
    corners = [corners] if isinstance(corners, str) else list(corners)
    results = []
    for corner in corners:
        try:
            results.append((*size_at(entry, load(entry["model"], corner)), corner))
        except tables.TableError as error:
            raise SizingError(f"{label}: {error}") from error
    finger, point, corner = worst(results)

    if finger < MIN_FINGER:
        raise SizingError(f"{label}: finger width {finger:.2f} um is below the {MIN_FINGER} um minimum")
    w = round(nf * finger, 2)
    area = w * entry["l"]
    if area < entry.get("area_min", 0) - 1e-9:
        raise SizingError(
            f"{label}: W*L = {area:.1f} um2 is below area_min {entry['area_min']:g} um2, so pick a longer L"
        )
    return Size(entry["cell"], entry["name"], entry["model"], float(entry["l"]), w, nf,
                corner=corner, gmid=entry["gmid"], id=entry["id"], vds=entry["vds"],
                gm=entry["gmid"] * entry["id"], gain=point["gain"], ft=point["ft"],
                vdsat=point["vdsat"], vgs=point["vgs"], why=entry.get("why", ""))


def worst(results):
    """The widest of (finger, point, corner) results, first listed on a tie."""
    best = results[0]
    for result in results[1:]:
        if result[0] > best[0]:
            best = result
    return best


def size_all(entries, table_dir=tables.TABLE_DIR):
    cache = {}

    def load(model, corner):
        if (model, corner) not in cache:
            cache[model, corner] = tables.load(model, corner, table_dir)
        return cache[model, corner]

    return [size_device(entry, load) for entry in entries]


def size_resistors(entries, table):
    """(entry, length) of every resistor entry, from the kit's end and body resistance at tt, 27 C."""
    try:
        return [(entry, resistors.length_for(table, entry["model"], entry["ohms"])) for entry in entries]
    except resistors.ResistorError as error:
        raise SizingError(str(error)) from error


# JUNCTIONS
def junctions(w, nf):
    """ad, as, pd, ps of a device of nf fingers, inner strips shared."""
    finger = w / nf
    if nf == 1:
        drains = sources = 1
    elif nf % 2:
        drains = sources = (nf + 1) // 2
    else:
        drains, sources = nf // 2, nf // 2 + 1
    area = finger * STRIP
    perimeter = 2 * (finger + STRIP)
    return tuple(round(value, 2) for value in
                 (drains * area, sources * area, drains * perimeter, sources * perimeter))


def spice_parameters(s):
    ad, as_, pd, ps = junctions(s.w, s.nf)
    return f"w={s.w:.2f} l={s.l:g} nf={s.nf} ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}"


# REPORT
def note(result):
    finger = result.w / result.nf
    if finger < NARROW_FINGER:
        return "; ".join(filter(None, [f"narrow finger {finger:.2f} um", result.why]))
    return result.why


def format_sizes(sizes):
    head = ("cell", "instance", "model", "corner", "gm/ID", "L", "ID", "VDS", "W", "nf",
            "gm", "gm/gds", "ft", "Vdsat", "VGS", "note")
    units = ("", "", "", "", "1/V", "um", "uA", "V", "um", "", "uS", "", "MHz", "mV", "mV", "")
    rows = []
    for s in sizes:
        if s.fixed:
            rows.append([s.cell, s.name, s.model, "fixed", "-", f"{s.l:g}", "-", "-", f"{s.w:.2f}",
                         str(s.nf), "-", "-", "-", "-", "-", s.rule])
            continue
        rows.append([
            s.cell, s.name, s.model, s.corner, f"{s.gmid:g}", f"{s.l:g}", f"{s.id * 1e6:.3g}",
            f"{s.vds:g}", f"{s.w:.2f}", str(s.nf), f"{s.gm * 1e6:.1f}", f"{s.gain:.0f}",
            f"{s.ft / 1e6:.0f}", f"{s.vdsat * 1e3:.0f}", f"{s.vgs * 1e3:.0f}", note(s),
        ])
    widths = [max(len(row[k]) for row in (head, units, *rows)) for k in range(len(head))]
    lines = []
    for row in (head, units, *rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="device widths from the gm/ID tables")
    parser.add_argument("--devices", default=str(DEVICE_FILE))
    parser.add_argument("--tables", default=str(tables.TABLE_DIR))
    parser.add_argument("--spice", action="store_true", help="print instance parameters instead")
    args = parser.parse_args(argv)
    sizes = size_all(read_devices(args.devices), args.tables)
    lengths = size_resistors(read_resistors(args.devices), resistors.load(Path(args.tables) / "resistors.json"))
    if args.spice:
        for s in sizes:
            print(f"{s.cell:15s} {s.name:12s} sky130_fd_pr__{s.model} {spice_parameters(s)}")
        for entry, length in lengths:
            print(f"{entry['cell']:15s} {entry['name']:12s} sky130_fd_pr__{entry['model']} l={length:g}")
    else:
        print(format_sizes(sizes))
        print()
        for entry, length in lengths:
            print(f"{entry['cell']:15s} {entry['name']:6s} {entry['model']:18s} {entry['ohms']:8g} ohm  "
                  f"l={length:g} um  {entry['why']}")


if __name__ == "__main__":
    try:
        main()
    except (SizingError, tables.TableError, resistors.ResistorError) as error:
        sys.exit(f"gmid.size: {error}")
