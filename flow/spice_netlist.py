#!/usr/bin/env python3
import argparse
import os
import re
import sys
import tomllib

DESIGN = "refbuf_seq"
# Subcircuit pin order, as ip/refbuf.spice instantiates it
PORTS = {
    "clk": "CLK",
    "pd": "PD",
    "hg": "HG",
    "gsel[1]": "GSEL1",
    "gsel[0]": "GSEL0",
    "kick": "KICK",
    "ready": "READY",
    "level_select[0]": "SELECT8",
    "level_select[1]": "SELECT7",
    "level_select[2]": "SELECT6",
    "level_select[3]": "SELECT5",
    "level_select[4]": "SELECT4",
    "string_enable": "FOOT",
}
SUPPLIES = {"POWER": "VDD", "GROUND": "VSS"}
FILL_PREFIX = "sky130_fd_sc_hd__fill_"


class NetlistError(Exception):
    pass


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_kit_subcircuits(path):
    """Map each cell to its pin order and whether its body holds devices."""
    cells = {}
    current = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = {"pins": words[2:], "devices": 0}
            elif keyword == ".ends":
                current = None
            elif current and words[0][0] in "XxMmRrCc":
                cells[current]["devices"] += 1
    return cells


def read_lef_directions(path):
    directions = {}
    macro = pin = None
    with open(path) as lef:
        for line in lef:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO":
                macro = words[1]
                directions[macro] = {}
            elif words[0] == "PIN" and macro:
                pin = words[1]
            elif words[0] == "DIRECTION" and macro and pin:
                directions[macro][pin] = words[1]
            elif words[0] == "END" and len(words) > 1 and words[1] == macro:
                macro = pin = None
    return directions


def def_statements(text, section):
    """Yield the '- ... ;' statements of one DEF section as word lists."""
    match = re.search(r"^%s \d+ ;\n(.*?)^END %s" % (section, section), text, re.M | re.S)
    if not match:
        raise NetlistError("DEF has no %s section" % section)
    body = match.group(1)
    for statement in re.split(r";\s*\n", body):
        words = statement.split()
        if words and words[0] == "-":
            yield words[1:]


def connections(words):
    """The ( instance pin ) pairs before the first '+'."""
    pairs = []
    if "+" in words:
        words = words[:words.index("+")]
    for index, word in enumerate(words):
        if word == "(":
            pairs.append((words[index + 1], words[index + 2]))
    return pairs


def use_of(words):
    if "USE" in words:
        return words[words.index("USE") + 1]
    return "SIGNAL"


def read_def(path):
    with open(path) as handle:
        text = handle.read()

    components = {}
    for words in def_statements(text, "COMPONENTS"):
        components[unescape(words[0])] = words[1]

    pins = {}
    for words in def_statements(text, "PINS"):
        pins[unescape(words[0])] = unescape(words[words.index("NET") + 1])

    # Power pins
    supply_pins = {}
    for words in def_statements(text, "SPECIALNETS"):
        supply = SUPPLIES.get(use_of(words))
        if supply is None:
            raise NetlistError("special net %s is neither power nor ground" % words[0])
        for instance, pin in connections(words[1:]):
            if instance != "PIN":
                supply_pins[(unescape(instance), pin)] = supply

    # Signal pins
    nets = {}
    signal_pins = {}
    for words in def_statements(text, "NETS"):
        net = unescape(words[0])
        nets[net] = use_of(words)
        for instance, pin in connections(words[1:]):
            if instance != "PIN":
                signal_pins.setdefault(unescape(instance), {})[pin] = net

    return components, pins, supply_pins, nets, signal_pins


def read_spef_caps(path):
    """Total capacitance of every D_NET, in farads, by unescaped net name."""
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    scale = None
    names = {}
    caps = {}
    in_map = False
    with open(path) as spef:
        for line in spef:
            words = line.split()
            if not words:
                continue
            if words[0] == "*C_UNIT":
                scale = float(words[1]) * units[words[2].upper()]
            elif words[0] == "*NAME_MAP":
                in_map = True
            elif in_map and words[0].startswith("*") and words[0][1:].isdigit():
                names[words[0]] = unescape(words[1])
            elif words[0] == "*D_NET":
                in_map = False
                if scale is None:
                    raise NetlistError("SPEF has no *C_UNIT before its nets")
                caps[names.get(words[1], unescape(words[1]))] = float(words[2]) * scale
            elif in_map and words[0].startswith("*"):
                in_map = False
    return caps


def build(args):
    kit = read_kit_subcircuits(args.kit)
    directions = read_lef_directions(args.lef)
    components, pins, supply_pins, nets, signal_pins = read_def(args.def_file)
    caps = {} if args.no_parasitics else read_spef_caps(args.spef)

    expected = set(PORTS) | set(SUPPLIES.values())
    if set(pins) != expected:
        raise NetlistError("DEF pins %s, expected %s" % (sorted(pins), sorted(expected)))

    # NODE NAMES
    nodes = {}
    taken = {supply.lower() for supply in SUPPLIES.values()}
    for pin, port in PORTS.items():
        if pins[pin] in nodes:
            raise NetlistError("pin %s shares net %s with another pin" % (pin, pins[pin]))
        if pins[pin] not in nets:
            raise NetlistError("pin %s is on net %s, which is not routed" % (pin, pins[pin]))
        nodes[pins[pin]] = port
        taken.add(port.lower())
    for net in sorted(nets):
        if net in nodes:
            continue
        node = spice_name(net)
        while node.lower() in taken:
            node += "_"
        nodes[net] = node
        taken.add(node.lower())

    # INSTANCES
    lines = []
    left_out = 0
    floating = 0
    for instance in sorted(components):
        master = components[instance]
        if master not in kit:
            raise NetlistError("%s (%s) is not in %s" % (instance, master, args.kit))
        if kit[master]["devices"] == 0 and master.startswith(FILL_PREFIX):
            left_out += 1
            continue
        connected = signal_pins.get(instance, {})
        for pin in connected:
            if pin not in kit[master]["pins"]:
                raise NetlistError("%s pin %s is not on %s" % (instance, pin, master))
        terminals = []
        for pin in kit[master]["pins"]:
            supply = supply_pins.get((instance, pin), supply_pins.get(("*", pin)))
            if supply:
                terminals.append(supply)
            elif pin in connected:
                terminals.append(nodes[connected[pin]])
            elif directions.get(master, {}).get(pin) == "OUTPUT":
                floating += 1
                terminals.append("open_%d" % floating)
            else:
                raise NetlistError("%s pin %s (%s) is not connected" % (instance, pin, master))
        name = "X" + spice_name(instance)
        lines.append(" ".join([name] + terminals + [master]))

    # WIRE CAPACITANCE
    cap_lines = []
    if not args.no_parasitics:
        for net in sorted(nets):
            if net not in caps:
                raise NetlistError("net %s has no D_NET in %s" % (net, args.spef))
            cap_lines.append("C%s %s VSS %.4gf" % (nodes[net], nodes[net], caps[net] * 1e15))

    sources = [args.def_file] + ([] if args.no_parasitics else [args.spef])
    header = [
        "* Generated by flow/spice_netlist.py from %s and the pin order of %s." % (
            " and ".join(os.path.relpath(path) for path in sources), args.kit),
        "* %d cells; %d fill cells (%s*) have no devices and are left out." % (
            len(lines), left_out, FILL_PREFIX),
    ]
    if args.no_parasitics:
        header.append("* No wire capacitance, for LVS.")
    else:
        header.append("* Each signal net carries its total routed capacitance from the SPEF, to VSS.")

    body = header + [""] + [".subckt %s %s VDD VSS" % (DESIGN, " ".join(PORTS.values()))]
    body += lines
    if cap_lines:
        body += [""] + cap_lines
    body += [".ends %s" % DESIGN, ""]
    return "\n".join(body), len(lines), left_out


def check_listed_cells(text, config):
    """Every kit cell of the routed netlist must be one that the configuration simulates from its layout."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.MULTILINE))
    with open(config, "rb") as source:
        cells = tomllib.load(source).get("cell", [])
    listed = {cell["name"] for cell in cells if cell.get("parasitics")}
    if used - listed:
        raise NetlistError("%s does not list the routed netlist's kit cells %s" % (
            config, " ".join(sorted(used - listed))))


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    flow_home = os.environ.get("FLOW_HOME", "")
    results = "build/flow/results/sky130hd/refbuf_seq/base"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", default=results + "/6_final.def")
    parser.add_argument("--spef", default=results + "/6_final.spef", help="routed parasitics")
    parser.add_argument("--no-parasitics", action="store_true",
                        help="leave wire capacitance out and read no SPEF, for LVS")
    parser.add_argument("--kit", default=pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--lef", default=flow_home + "/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef")
    parser.add_argument("--output", default="build/flow/refbuf_seq.spice")
    parser.add_argument("--config", default="signoff/refbuf.toml",
                        help="the configuration whose [[cell]] list must hold the routed netlist's kit cells")
    args = parser.parse_args()

    inputs = [args.def_file, args.kit, args.lef]
    if not args.no_parasitics:
        if not args.spef:
            sys.exit("spice_netlist: no SPEF given; --no-parasitics leaves wire capacitance out")
        inputs.append(args.spef)
    for path in inputs:
        if not os.path.isfile(path):
            sys.exit("spice_netlist: %s is missing" % path)

    try:
        text, cells, left_out = build(args)
        check_listed_cells(text, args.config)
    except NetlistError as error:
        sys.exit("spice_netlist: %s" % error)
    with open(args.output, "w") as output:
        output.write(text)
    print("spice_netlist: %s, %d cells, %d fill cells left out" % (args.output, cells, left_out))


if __name__ == "__main__":
    main()
