import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spice_netlist"
SCRIPT = ROOT / "flow" / "spice_netlist.py"


def write_netlist(tmp_path, *options, config="listed.toml"):
    output = tmp_path / "refbuf_seq.spice"
    command = [
        sys.executable, str(SCRIPT),
        "--def", str(CASES / "routed.def"),
        "--kit", str(CASES / "kit.spice"),
        "--lef", str(CASES / "cells.lef"),
        "--config", str(CASES / config),
        "--output", str(output),
        *options,
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, output


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def capacitors(text):
    return [line for line in text.splitlines() if line.startswith("C")]


# WITH PARASITICS


def test_one_capacitor_per_net(tmp_path):
    result, output = write_netlist(tmp_path, "--spef", str(CASES / "routed_parasitics.txt"))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert len(capacitors(text)) == 13
    assert "CKICK KICK VSS 2.5f" in capacitors(text)
    assert "CSELECT4 SELECT4 VSS 2f" in capacitors(text)


def test_instances_follow_the_kit_pin_order(tmp_path):
    result, output = write_netlist(tmp_path, "--spef", str(CASES / "routed_parasitics.txt"))
    assert result.returncode == 0, result.stderr
    lines = instances(output.read_text())
    assert len(lines) == 8
    assert "Xkick_buffer CLK VSS VSS VDD VDD KICK sky130_fd_sc_hd__buf_2" in lines
    assert "Xfoot_buffer SELECT8 VSS VSS VDD VDD FOOT sky130_fd_sc_hd__buf_2" in lines
    assert not any("fill_1" in line for line in lines)


def test_missing_spef_stops(tmp_path):
    result, output = write_netlist(tmp_path, "--spef", str(tmp_path / "absent.spef"))
    assert result.returncode != 0
    assert "absent.spef is missing" in result.stderr
    assert not output.exists()


def test_empty_spef_stops(tmp_path):
    result, output = write_netlist(tmp_path, "--spef", "")
    assert result.returncode != 0
    assert "--no-parasitics" in result.stderr
    assert not output.exists()


# FOR LVS


def test_lvs_netlist_has_no_capacitors(tmp_path):
    result, output = write_netlist(tmp_path, "--no-parasitics", "--spef", str(tmp_path / "absent.spef"))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert capacitors(text) == []
    assert "routed_parasitics.txt" not in text
    assert "absent.spef" not in text


def test_lvs_netlist_keeps_the_instances(tmp_path):
    with_wires, with_output = write_netlist(tmp_path, "--spef", str(CASES / "routed_parasitics.txt"))
    assert with_wires.returncode == 0, with_wires.stderr
    expected = instances(with_output.read_text())
    result, output = write_netlist(tmp_path, "--no-parasitics")
    assert result.returncode == 0, result.stderr
    assert instances(output.read_text()) == expected


# LISTED CELLS


def test_unlisted_kit_cell_stops(tmp_path):
    result, output = write_netlist(tmp_path, "--no-parasitics", config="unlisted.toml")
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__buf_2" in result.stderr
    assert not output.exists()
