import importlib.util
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "metals"
MACRO_GDS = ROOT / "build" / "layout" / "refbuf.gds"
MACRO_LEF = ROOT / "build" / "layout" / "refbuf.lef"

spec = importlib.util.spec_from_file_location("metals", ROOT / "layout" / "metals.py")
metals = importlib.util.module_from_spec(spec)
spec.loader.exec_module(metals)

# SMALL STREAMS


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def boundary(layer, datatype):
    corners = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)]
    xy = b"".join(struct.pack(">ii", x, y) for x, y in corners)
    return (record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
            + record(0x0E, 0x02, struct.pack(">h", datatype)) + record(0x10, 0x03, xy)
            + record(0x11, 0x00))


def text(layer, texttype):
    return (record(0x0C, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
            + record(0x16, 0x02, struct.pack(">h", texttype))
            + record(0x10, 0x03, struct.pack(">ii", 50, 50)) + record(0x19, 0x06, b"VDD\0")
            + record(0x11, 0x00))


def stream(tmp_path, *elements):
    dates = struct.pack(">12h", *([2026, 1, 1, 0, 0, 0] * 2))
    units = bytes.fromhex("3E4189374BC6A7EF") + bytes.fromhex("3944B82FA09B5A54")
    data = (record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, dates)
            + record(0x02, 0x06, b"lib\0") + record(0x03, 0x05, units)
            + record(0x05, 0x02, dates) + record(0x06, 0x06, b"top\0")
            + b"".join(elements) + record(0x07, 0x00) + record(0x04, 0x00))
    path = tmp_path / "case.gds"
    path.write_bytes(data)
    return path


# GDS


def test_gds_counts_every_element(tmp_path):
    path = stream(tmp_path, boundary(71, 20), boundary(71, 20), text(71, 5))
    assert metals.gds_layers(path) == {(71, 20): 2, (71, 5): 1}


def test_gds_metal4_is_allowed(tmp_path):
    path = stream(tmp_path, boundary(71, 20), boundary(70, 44))
    assert metals.gds_forbidden(metals.gds_layers(path)) == {}


@pytest.mark.parametrize("layer, datatype, name", [
    (72, 20, "met5 72/20"),
    (72, 16, "met5 72/16"),
    (72, 5, "met5 72/5"),
    (71, 44, "via4 71/44"),
])
def test_gds_metal5_and_via4_are_found(tmp_path, layer, datatype, name):
    path = stream(tmp_path, boundary(71, 20), boundary(layer, datatype))
    assert metals.gds_forbidden(metals.gds_layers(path)) == {name: 1}


def test_gds_label_on_metal5_is_found(tmp_path):
    path = stream(tmp_path, text(72, 5))
    assert metals.gds_forbidden(metals.gds_layers(path)) == {"met5 72/5": 1}


def test_gds_truncated_stream_is_refused(tmp_path):
    path = stream(tmp_path, boundary(72, 20))
    path.write_bytes(path.read_bytes()[:-10])
    with pytest.raises(metals.MetalError):
        metals.gds_layers(path)


def test_gds_text_file_is_refused(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a stream\n")
    with pytest.raises(metals.MetalError):
        metals.gds_layers(path)


# LEF


def test_lef_clean():
    counts = metals.lef_layers(CASES / "clean.lef")
    assert counts == {"met2": 1, "met4": 2, "li1": 1}
    assert metals.lef_forbidden(counts) == {}


@pytest.mark.parametrize("case", ["met5_obstruction.lef", "met5_pin.lef"])
def test_lef_metal5_is_found(case):
    assert metals.lef_forbidden(metals.lef_layers(CASES / case)) == {"met5": 1}


# THE MACRO
# Built by `make layout`, which `make pytest` runs first


def test_macro_gds_has_no_metal5():
    counts = metals.gds_layers(MACRO_GDS)
    assert (71, 20) in counts, "the macro's supply straps are on metal4"
    assert metals.gds_forbidden(counts) == {}


def test_macro_lef_has_no_metal5():
    counts = metals.lef_layers(MACRO_LEF)
    assert "met4" in counts
    assert metals.lef_forbidden(counts) == {}
