import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IP_DIR = ROOT / "ip"
KIT_PREFIX = "sky130_fd_pr__"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mos:
    cell: str
    name: str
    model: str
    w: float
    l: float
    nf: int
    junctions: tuple = ()  # ad, as, pd, ps as written


@dataclass(frozen=True)
class Resistor:
    cell: str
    name: str
    model: str
    l: float


def logical_lines(text):
    """(line number, text) with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise NetlistError(f"{where}: {text!r} is not a plain number (widths and lengths are in um, no suffix)")
    return float(text)


def kit_instances(text, source):
    """(where, cell, instance, model, parameters) of every kit device inside a subcircuit."""
    found = []
    cell = None
    for number_, line in logical_lines(text):
        where = f"{source}:{number_}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt {words[1]} inside {cell}")
            cell = words[1]
            continue
        if keyword == ".ends":
            cell = None
            continue
        models = [w for w in words[1:] if w.lower().startswith(KIT_PREFIX) and "=" not in w]
        if not models:
            continue
        if keyword[0] != "x":
            raise NetlistError(f"{where}: kit device {words[0]} must be a subcircuit instance (X)")
        if cell is None:
            raise NetlistError(f"{where}: {words[0]} is outside any .subckt")

        params = {}
        for word in words[words.index(models[0]) + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise NetlistError(f"{where}: cannot read {word!r}; write parameters as key=value without spaces")
            params[key.lower()] = value
        for key in ("m", "mult"):
            if key in params and number(params[key], where) != 1:
                raise NetlistError(f"{where}: {words[0]} uses {key}=; repeat the instance instead")
        found.append((where, cell, words[0], models[0][len(KIT_PREFIX):].lower(), params))
    if cell is not None:
        raise NetlistError(f"{source}: .subckt {cell} has no .ends")
    return found


def parse(text, source="netlist"):
    """Every kit MOS of every subcircuit in one SPICE file."""
    devices = []
    for where, cell, name, model, params in kit_instances(text, source):
        if "fet" not in model:
            continue
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {name} has no {key}")
        nf = number(params.get("nf", "1"), where)
        if nf != int(nf) or nf < 1:
            raise NetlistError(f"{where}: nf={params['nf']} is not a positive integer")
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in params]
        if missing:
            raise NetlistError(f"{where}: {name} has no {', '.join(missing)}")
        junctions = tuple(number(params[key], where) for key in ("ad", "as", "pd", "ps"))
        devices.append(Mos(cell, name, model, number(params["w"], where),
                           number(params["l"], where), int(nf), junctions))
    return devices


def parse_resistors(text, source="netlist"):
    """Every kit poly resistor of every subcircuit in one SPICE file."""
    resistors = []
    for where, cell, name, model, params in kit_instances(text, source):
        if not model.startswith("res_"):
            continue
        if "l" not in params:
            raise NetlistError(f"{where}: {name} has no l")
        resistors.append(Resistor(cell, name, model, number(params["l"], where)))
    return resistors


def netlist_files(ip_dir):
    files = sorted(Path(ip_dir).glob("*.spice"))
    if not files:
        raise NetlistError(f"no SPICE netlists in {ip_dir}")
    return files


def read(ip_dir=IP_DIR):
    """Kit MOS devices of every ip/*.spice file, as (cell, instance, model, w, l, nf)."""
    return [device for path in netlist_files(ip_dir) for device in parse(path.read_text(), path.name)]


def read_resistors(ip_dir=IP_DIR):
    """Kit poly resistors of every ip/*.spice file, as (cell, instance, model, l)."""
    return [device for path in netlist_files(ip_dir) for device in parse_resistors(path.read_text(), path.name)]
