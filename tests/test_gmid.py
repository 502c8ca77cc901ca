import math
from pathlib import Path

import numpy as np
import pytest

from gmid import netlist, size, sweep, tables

CASES = Path(__file__).resolve().parent / "cases" / "gmid"

# SYNTHETIC DEVICE
# gm/ID falls linearly from 25 to 7 over VGS, and ID scales with (1 + VDS), so
# every lookup has a closed-form answer.
VGS = np.round(np.arange(0, 1.8001, 0.01), 6)
LENGTHS = (1.0, 2.0)
VDS = (0.2, 0.9)
WIDTH = 5.0
CURRENT_SCALE = 1e-15  # A/um at VGS = 0
GAIN = 100.0
CGG = 1e-14


def synthetic_current(vgs, vds, length):
    return CURRENT_SCALE * WIDTH * (1 + vds) / length * np.exp(25 * vgs - 5 * vgs**2)


def synthetic_table(corner="tt", scale=1.0):
    shape = (len(LENGTHS), len(VDS), VGS.size)
    id = np.empty(shape)
    for i, length in enumerate(LENGTHS):
        for j, vds in enumerate(VDS):
            id[i, j] = scale * synthetic_current(VGS, vds, length)
    gm = (25 - 10 * VGS) * id
    return tables.from_raw("nfet_01v8", corner, WIDTH, LENGTHS, VDS, VGS, id, gm,
                           gm / GAIN, np.full(shape, CGG), np.full(shape, 0.1), np.full(shape, 0.5))


def expected_width(gmid, vds, length, current, scale=1.0):
    vgs = (25 - gmid) / 10
    return current / (scale * synthetic_current(vgs, vds, length) / WIDTH)


def entry(**changes):
    base = {"cell": "refbuf_stage2", "name": "xcs", "model": "nfet_01v8", "corner": "tt",
            "gmid": 15.0, "l": 1.0, "id": 10e-6, "vds": 0.2}
    base.update(changes)
    return base


def fixed_load(table):
    return lambda model, corner: table


# TABLE BUILDER
def test_derived_quantities_have_known_values():
    gm = np.array([1e-4, 2e-4, 3e-5])
    id = np.array([1e-5, 1e-5, 2e-6])
    gds = np.array([1e-6, 4e-6, 1e-7])
    cgg = np.array([1e-13, 2e-13, 5e-14])
    derived = tables.derive(id, gm, gds, cgg, np.full(3, 0.1), 2.0)

    ft = np.array([1e-4 / (2 * math.pi * 1e-13), 2e-4 / (2 * math.pi * 2e-13), 3e-5 / (2 * math.pi * 5e-14)])
    ratio = derived["ft"] / ft
    assert np.allclose(ratio, 1, rtol=1e-9), f"ft off by a factor of {ratio[0]:.4g}"

    ratio = derived["gain"] / np.array([100.0, 50.0, 300.0])
    assert np.allclose(ratio, 1, rtol=1e-9), f"gm/gds off by a factor of {ratio[0]:.4g}"

    assert np.allclose(derived["gmid"], [10.0, 20.0, 15.0], rtol=1e-12)
    assert np.allclose(derived["id_w"], [5e-6, 5e-6, 1e-6], rtol=1e-12)
    assert np.allclose(derived["vdsat"], 0.1)


def test_synthetic_table_gain_and_ft():
    table = synthetic_table()
    point = table.lookup(15.0, 1.0, 0.2)
    gm_per_width = 15.0 * point["id_w"]
    ft = gm_per_width * WIDTH / (2 * math.pi * CGG)
    assert point["ft"] / ft == pytest.approx(1, rel=1e-3), f"ft off by a factor of {point['ft'] / ft:.4g}"
    assert point["gain"] / GAIN == pytest.approx(1, rel=1e-9), f"gm/gds off by a factor of {point['gain'] / GAIN:.4g}"
    assert point["vgs"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("bad", ["id", "gds", "cgg"])
def test_derive_rejects_non_positive_values(bad):
    arrays = {"id": np.ones(2), "gm": np.ones(2), "gds": np.ones(2), "cgg": np.ones(2), "vdsat": np.ones(2)}
    arrays[bad] = np.array([1.0, 0.0])
    with pytest.raises(tables.TableError, match=bad):
        tables.derive(width=1.0, **arrays)


def test_lookup_uses_the_falling_branch():
    table = synthetic_table()
    # gm/ID rises over the first 0.2 V, as the short pfet_01v8 curves do
    rising = VGS < 0.2
    table.data["gmid"][:, :, rising] = 20 + 20 * VGS[rising]
    point = table.lookup(21.0, 1.0, 0.2)
    assert point["vgs"] == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(tables.TableError, match="above the peak"):
        table.lookup(24.5, 1.0, 0.2)


# SIZER
def test_sizer_gives_known_width():
    result = size.size_device(entry(), fixed_load(synthetic_table()))
    width = expected_width(15.0, 0.2, 1.0, 10e-6)
    assert result.w == pytest.approx(width, abs=0.006), f"W = {result.w} um, expected {width:.3f} um"
    assert result.nf == 1
    assert result.gm == pytest.approx(150e-6)


def test_sizer_splits_fingers_on_the_grid():
    result = size.size_device(entry(nf=3, l=2.0), fixed_load(synthetic_table()))
    finger = round(expected_width(15.0, 0.2, 2.0, 10e-6) / 3, 2)
    assert result.nf == 3
    assert result.w == pytest.approx(3 * finger, abs=1e-9)
    assert round(result.w / 3, 2) == pytest.approx(result.w / 3, abs=1e-9)


def test_width_depends_on_vds():
    table = synthetic_table()
    low = size.size_device(entry(vds=0.2), fixed_load(table)).w
    high = size.size_device(entry(vds=0.9), fixed_load(table)).w
    middle = size.size_device(entry(vds=0.55), fixed_load(table)).w
    assert low != high, "W does not change with VDS"
    assert low / high == pytest.approx(1.9 / 1.2, rel=0.01)
    density = (synthetic_current(1.0, 0.2, 1.0) + synthetic_current(1.0, 0.9, 1.0)) / 2 / WIDTH
    assert middle == pytest.approx(10e-6 / density, abs=0.006)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_keeps_the_widest(order):
    loaded = {"tt": synthetic_table("tt"), "ss_cold": synthetic_table("ss_cold", scale=0.5)}
    result = size.size_device(entry(corner=list(order)), lambda model, corner: loaded[corner])
    assert result.corner == "ss_cold"
    assert result.w == pytest.approx(expected_width(15.0, 0.2, 1.0, 10e-6, scale=0.5), abs=0.006)


def test_area_min_fails_loudly():
    with pytest.raises(size.SizingError, match="below area_min"):
        size.size_device(entry(area_min=1000), fixed_load(synthetic_table()))


def test_fixed_device_keeps_its_size():
    fixed = {"cell": "refbuf_stage2", "name": "xclamp", "model": "nfet_01v8", "w": 0.42, "l": 0.15,
             "rule": "switch, minimum width"}
    result = size.size_device(fixed, fixed_load(synthetic_table()))
    assert (result.w, result.l, result.nf, result.fixed) == (0.42, 0.15, 1, True)


# BAD INPUT
def test_missing_table_file(tmp_path):
    with pytest.raises(tables.TableError, match="make gmid-tables"):
        tables.load("nfet_01v8", "tt", tmp_path)


def test_saved_table_round_trip(tmp_path):
    tables.save(synthetic_table(), tmp_path)
    loaded = tables.load("nfet_01v8", "tt", tmp_path)
    assert loaded.lookup(15.0, 1.0, 0.2) == pytest.approx(synthetic_table().lookup(15.0, 1.0, 0.2))


def write_devices(tmp_path, text):
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


SIZED = (CASES / "sized_device.toml").read_text()


def test_device_file_reads(tmp_path):
    assert size.read_devices(write_devices(tmp_path, SIZED))[0]["name"] == "xcs"


def test_device_missing_a_key(tmp_path):
    with pytest.raises(size.SizingError, match="lacks vds"):
        size.read_devices(write_devices(tmp_path, SIZED.replace("vds = 0.3\n", "")))


def test_unknown_model(tmp_path):
    with pytest.raises(size.SizingError, match="unknown model"):
        size.read_devices(write_devices(tmp_path, SIZED.replace('"nfet_01v8"', '"nfet_nokit"')))


def test_unknown_key(tmp_path):
    with pytest.raises(size.SizingError, match="unknown key"):
        size.read_devices(write_devices(tmp_path, SIZED + "width = 3\n"))


def test_garbled_device_file(tmp_path):
    with pytest.raises(size.SizingError):
        size.read_devices(write_devices(tmp_path, SIZED.replace("gmid = 15.0", "gmid = ")))


def test_missing_device_file(tmp_path):
    with pytest.raises(size.SizingError, match="no device file"):
        size.read_devices(tmp_path / "devices.toml")


def test_length_not_in_table():
    with pytest.raises(size.SizingError, match="not a table length"):
        size.size_device(entry(l=1.5), fixed_load(synthetic_table()))


@pytest.mark.parametrize("gmid, where", [(30.0, "above the peak"), (5.0, "below")])
def test_gmid_out_of_range(gmid, where):
    with pytest.raises(size.SizingError, match=where):
        size.size_device(entry(gmid=gmid), fixed_load(synthetic_table()))


@pytest.mark.parametrize("vds", [0.1, 1.2])
def test_vds_out_of_range(vds):
    with pytest.raises(size.SizingError, match="outside the table range"):
        size.size_device(entry(vds=vds), fixed_load(synthetic_table()))


# NGSPICE OUTPUT
def write_raw(path, vectors, points, drop_values=0):
    names = list(vectors)
    header = [
        "Title: test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").ravel()
    data = data[:data.size - drop_values]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def full_vectors(device):
    vgs = sweep.vgs_axis()
    vectors = {"v(v-sweep)": vgs}
    for i in range(len(sweep.lengths(device))):
        for j in range(len(sweep.VDS)):
            for quantity in sweep.QUANTITIES:
                vectors[sweep.vector(device, sweep.instance(i, j), quantity)] = np.full(vgs.size, 1e-6)
    return vectors


def test_raw_file_reads(tmp_path):
    write_raw(tmp_path / "ok.raw", full_vectors("pfet_01v8_lvt"), sweep.vgs_axis().size)
    arrays = sweep.collect(sweep.read_raw(tmp_path / "ok.raw"), "pfet_01v8_lvt", sweep.vgs_axis())
    assert arrays["gm"].shape == (len(sweep.lengths("pfet_01v8_lvt")), len(sweep.VDS), sweep.vgs_axis().size)


def test_raw_file_missing_vector(tmp_path):
    vectors = full_vectors("nfet_01v8")
    del vectors[sweep.vector("nfet_01v8", sweep.instance(3, 1), "cgg")]
    write_raw(tmp_path / "missing.raw", vectors, sweep.vgs_axis().size)
    with pytest.raises(sweep.SweepError, match="missing vector"):
        sweep.collect(sweep.read_raw(tmp_path / "missing.raw"), "nfet_01v8", sweep.vgs_axis())


def test_raw_file_not_a_number(tmp_path):
    vectors = full_vectors("nfet_01v8")
    vectors[sweep.vector("nfet_01v8", sweep.instance(0, 0), "gds")][5] = np.nan
    write_raw(tmp_path / "nan.raw", vectors, sweep.vgs_axis().size)
    with pytest.raises(sweep.SweepError, match="non-finite"):
        sweep.collect(sweep.read_raw(tmp_path / "nan.raw"), "nfet_01v8", sweep.vgs_axis())


def test_raw_file_truncated(tmp_path):
    write_raw(tmp_path / "short.raw", full_vectors("nfet_01v8"), sweep.vgs_axis().size, drop_values=7)
    with pytest.raises(sweep.SweepError, match="values where"):
        sweep.read_raw(tmp_path / "short.raw")


def test_raw_file_absent(tmp_path):
    with pytest.raises(sweep.SweepError, match="no raw file"):
        sweep.read_raw(tmp_path / "sweep.raw")


# DECK
def test_deck_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.SweepError, match="PDK_ROOT is not set"):
        sweep.deck("nfet_01v8", "tt")


def test_deck_rejects_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sweep.SweepError, match="model library not found"):
        sweep.deck("nfet_01v8", "tt")


def test_deck_contents(tmp_path):
    lib = tmp_path / "sky130.lib.spice"
    text = sweep.deck("pfet_01v8_lvt", "ss_cold", lib)
    assert f".lib {lib} ss\n" in text
    assert ".temp -40\n" in text
    assert "set num_threads=1\n" in text
    instances = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(instances) == len(sweep.lengths("pfet_01v8_lvt")) * len(sweep.VDS)
    assert all(all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")) for line in instances)
    assert "vds0 d0 0 -0.2\n" in text
    assert min(sweep.lengths("pfet_01v8_lvt")) == 0.35


# NETLIST PARSER
NETLIST = (CASES / "stage_netlist.spice").read_text()


def test_netlist_parse():
    assert netlist.parse(NETLIST) == [
        netlist.Mos("refbuf_stage1", "xpair_p", "pfet_01v8_lvt", 150.4, 2.0, 8, (1.0, 1.0, 2.0, 2.0)),
        netlist.Mos("refbuf_stage1", "xsw", "nfet_01v8", 0.42, 0.15, 1, (0.12, 0.12, 1.42, 1.42)),
    ]


@pytest.mark.parametrize("change", [("w=0.42", "w=0.42u"), ("l=0.15", "l={lmin}"), ("w=0.42", "w=0.42 m=2"),
                                    (".ends", ""), ("l=0.15", "l = 0.15"),
                                    ("ad=0.12 ", "")])
def test_netlist_rejects_what_it_cannot_read(change):
    with pytest.raises(netlist.NetlistError):
        netlist.parse(NETLIST.replace(*change))


def test_netlist_folder_without_files(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no SPICE netlists"):
        netlist.read(tmp_path)


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.run("nfet_01v8", "tt", tmp_path, lib=tmp_path / "nokit" / "sky130.lib.spice")
    assert not (tmp_path / "nfet_01v8_tt.npz").exists()
