from pathlib import Path

import pytest

from gmid import netlist, size, tables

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
