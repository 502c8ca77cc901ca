from pathlib import Path

import pytest

from gmid import netlist, resistors, size, tables

ROOT = Path(__file__).resolve().parent.parent
TABLE_INDEX = ROOT / "build" / "gmid" / "tables" / "index.json"


def need_tables():
    if not TABLE_INDEX.is_file():
        pytest.fail("the gm/ID tables are missing; run `make gmid-tables` first")


def test_netlists_match_sizing():
    need_tables()
    try:
        devices = netlist.read(ROOT / "ip")
    except netlist.NetlistError as error:
        pytest.fail(f"cannot read the netlists in ip/: {error}")
    entries = size.read_devices()
    sizes = {(s.cell.lower(), s.name.lower()): s for s in size.size_all(entries)}
    found = {(d.cell.lower(), d.name.lower()): d for d in devices}

    problems = []
    for key in sorted(found.keys() - sizes.keys()):
        problems.append(f"{found[key].cell} {found[key].name} has no entry in gmid/devices.toml")
    for key in sorted(sizes.keys() - found.keys()):
        problems.append(f"gmid/devices.toml lists {sizes[key].cell} {sizes[key].name}, which is not in ip/")
    for key in sorted(found.keys() & sizes.keys()):
        device, sized = found[key], sizes[key]
        label = f"{device.cell} {device.name}"
        if device.model != sized.model:
            problems.append(f"{label}: model {device.model} in ip/, {sized.model} in devices.toml")
        if abs(device.w - sized.w) > 0.005:
            problems.append(f"{label}: w={device.w:g} in ip/, sizing gives {sized.w:.2f}")
        if abs(device.l - sized.l) > 1e-6:
            problems.append(f"{label}: l={device.l:g} in ip/, sizing gives {sized.l:g}")
        if device.nf != sized.nf:
            problems.append(f"{label}: nf={device.nf} in ip/, sizing gives {sized.nf}")
        expected = size.junctions(sized.w, sized.nf)
        if any(abs(a - b) > 0.006 for a, b in zip(device.junctions, expected)):
            problems.append(f"{label}: ad, as, pd, ps = {device.junctions} in ip/, {expected} for w and nf")
    assert not problems, "netlists and sizing disagree:\n" + "\n".join(problems)


def test_resistors_match_sizing():
    need_tables()
    try:
        found = {(r.cell.lower(), r.name.lower()): r for r in netlist.read_resistors(ROOT / "ip")}
        table = resistors.load(TABLE_INDEX.parent / "resistors.json")
    except (netlist.NetlistError, resistors.ResistorError) as error:
        pytest.fail(str(error))
    entries = {(e["cell"].lower(), e["name"].lower()): e for e in size.read_resistors()}

    problems = []
    for key in sorted(found.keys() - entries.keys()):
        problems.append(f"{found[key].cell} {found[key].name} has no [[resistor]] in gmid/devices.toml")
    for key in sorted(entries.keys() - found.keys()):
        problems.append(f"gmid/devices.toml lists resistor {key[0]} {key[1]}, which is not in ip/")
    for key in sorted(found.keys() & entries.keys()):
        drawn, entry = found[key], entries[key]
        label = f"{drawn.cell} {drawn.name}"
        if drawn.model != entry["model"]:
            problems.append(f"{label}: model {drawn.model} in ip/, {entry['model']} in devices.toml")
            continue
        value = resistors.ohms(table, drawn.model, drawn.l)
        if abs(value / entry["ohms"] - 1) > size.RESISTOR_TOLERANCE:
            length = resistors.length_for(table, drawn.model, entry["ohms"])
            problems.append(f"{label}: l={drawn.l:g} gives {value:.0f} ohm, {entry['ohms']:g} needs l={length:g}")
    assert not problems, "resistors and sizing disagree:\n" + "\n".join(problems)


def test_resistor_table_reads_two_lengths():
    text = "\n".join(f"{model}_{k} {-resistors.VOLTAGE / (100 + 50 * length):.12g}"
                      for model in resistors.MODELS for k, length in enumerate(resistors.LENGTHS))
    table = resistors.parse(text)
    for model in resistors.MODELS:
        assert abs(table[model]["ohms_per_um"] - 50) < 1e-6
        assert abs(table[model]["end_ohms"] - 100) < 1e-6
        assert resistors.length_for(table, model, 600) == 10.0


def test_real_tables_size_by_vds():
    need_tables()
    table = tables.load("nfet_01v8", "tt")
    low, high = (table.lookup(15.0, 1.0, vds)["id_w"] for vds in (0.2, 0.9))
    assert abs(low / high - 1) > 0.01, "ID/W at gm/ID 15 hardly moves between VDS 0.2 and 0.9 V"
    gain_low, gain_high = (table.lookup(15.0, 1.0, vds)["gain"] for vds in (0.2, 0.9))
    assert gain_low < gain_high, "gm/gds at VDS 0.2 V should be below that at 0.9 V"


def test_junctions_share_inner_strips():
    assert size.junctions(10.0, 1) == (2.9, 2.9, 20.58, 20.58)
    ad, as_, pd, ps = size.junctions(40.0, 4)
    assert (ad, as_) == (5.8, 8.7)
    assert (pd, ps) == (41.16, 61.74)
    assert size.junctions(30.0, 3)[:2] == (5.8, 5.8)
