import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, read_columns, read_loop  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "refbuf" / "spec"
OUT = ROOT / "doc" / "img"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOTE = "extracted blocks, signoff run signoff/refbuf.toml; made by make plots"


def run_folder(bench, name):
    folder = RUNS / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing; run `make signoff` first")
    return folder


def figure(height=3.2):
    fig = plt.figure(figsize=(6.0, height), dpi=100)
    fig.text(0.99, 0.01, NOTE, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig


def logic_lanes(axes, time, data, window=slice(None)):
    """PD, KICK and READY stacked on one axis, time in us."""
    for name, label, offset in (("v(pd)", "PD", 4.0), ("kick", "KICK", 2.0), ("v(ready)", "READY", 0.0)):
        axes.plot(time, data[name][window] + offset, lw=1)
        axes.text(time[-1], offset + 0.9, label, fontsize=7, ha="right")
    axes.set_yticks([])
    axes.set_xlabel("time (us)")


# LOOP GAIN
def plot_loop():
    fig = figure(4.0)
    magnitude = fig.add_subplot(2, 1, 1)
    phase = fig.add_subplot(2, 1, 2, sharex=magnitude)
    for corner in CORNERS:
        for kick, style in ((0, "-"), (1, "--")):
            frequency, loop = read_loop(run_folder("loop", f"{corner}_kick_{kick}_vref_0.3"))
            label = f"{corner}, kick {kick}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), style, label=label, lw=1)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), style, lw=1)
    magnitude.axhline(0, color="0.5", lw=0.5)
    phase.axhline(-180 + 55, color="r", lw=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain by double injection at INN, REFIN = 0.3 V, 5 pF load", fontsize=9)
    magnitude.legend(fontsize=6, ncol=2)
    magnitude.set_ylim(-40, 90)
    phase.set_ylim(-270, 10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_loop.png")


# SETTLING
def plot_settle(corner="ss_hot"):
    data = read_columns(run_folder("settle", corner) / "settle.dat", ["time", "v(refin_src)", "v(refout)"])
    time = data["time"]
    fig = figure()
    for index, (start, name) in enumerate(((2e-6, "rising"), (4e-6, "falling"))):
        axes = fig.add_subplot(1, 2, index + 1)
        window = (time > start - 0.02e-6) & (time < start + 0.25e-6)
        final = float(np.interp(start + 1.9e-6, time, data["v(refout)"]))
        axes.plot((time[window] - start) * 1e9, data["v(refin_src)"][window], lw=1, label="REFIN source")
        axes.plot((time[window] - start) * 1e9, data["v(refout)"][window], lw=1, label="REFOUT")
        for band in (-1e-3, 1e-3):
            axes.axhline(final + band, color="r", lw=0.4)
        axes.set_xlabel("time after the step (ns)")
        axes.set_title(f"{name} 0.25 V step at {corner}", fontsize=9)
        if index == 0:
            axes.set_ylabel("V")
            axes.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_settle.png")


# MODEL AGAINST THE EXTRACTED CORE
def plot_model():
    fig = figure(4.0)
    for row, (start, column, name) in enumerate(((2e-6, "rise", "rising"), (4e-6, "fall", "falling"))):
        axes = fig.add_subplot(2, 1, row + 1)
        for color, corner in zip(("C0", "C1", "C2", "C3"), CORNERS):
            folder = run_folder("model", corner)
            data = read_columns(folder / "settle.dat", ["time", "v(refout)"])
            model = read_columns(folder / "model_steps.dat", ["time", column])
            time = data["time"]
            window = (time > start) & (time < start + 0.2e-6)
            axes.plot((time[window] - start) * 1e9, data["v(refout)"][window], color=color, lw=1, label=corner)
            keep = model["time"] < 0.2e-6
            axes.plot(model["time"][keep] * 1e9, model[column][keep], color=color, lw=1, ls="--")
        axes.set_ylabel(f"REFOUT, {name} (V)")
        if row == 0:
            axes.set_title("Extracted blocks (solid) and model (dashed), each corner", fontsize=9)
            axes.legend(fontsize=6, ncol=4)
    axes.set_xlabel("time after the step (ns)")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_model.png")


# NOISE
def plot_noise():
    from gmid.sweep import SweepError, read_raw

    fig = figure()
    axes = fig.add_subplot(1, 1, 1)
    for corner in CORNERS:
        try:
            vectors = read_raw(run_folder("noise", corner) / "noise_parts.raw")
        except SweepError as error:
            raise MeasureError(str(error)) from error
        frequency = np.real(vectors["frequency"])
        axes.loglog(frequency, np.real(vectors["onoise_spectrum"]) * 1e9, lw=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("REFOUT noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density from .noise, awake, kicker off", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_noise.png")


# WAKE
def plot_wake(corner="ss_cold"):
    names = ["time", "v(pd)", "v(refout)", "v(refout_held)", "v(ready)", "kick"]
    data = read_columns(run_folder("wake", f"{corner}_vref_0.55") / "wake.dat", names)
    window = (data["time"] > 0.4e-6) & (data["time"] < 1.45e-6)
    time = data["time"][window] * 1e6
    fig = figure(4.0)
    analog = fig.add_subplot(2, 1, 1)
    logic = fig.add_subplot(2, 1, 2, sharex=analog)
    analog.plot(time, data["v(refout)"][window], lw=1, label="REFOUT, sequencer's KICK")
    analog.plot(time, data["v(refout_held)"][window], lw=1, label="REFOUT, KICK held low")
    analog.set_ylabel("V")
    analog.legend(fontsize=7)
    analog.set_title(f"Wake at {corner}, REFIN 0.55 V, PD falling with CLK high", fontsize=9)
    logic_lanes(logic, time, data, window)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_wake.png")


# POWER-UP
def plot_powerup(corner="ss_cold", ramp="200n", start=1):
    names = ["time", "v(vdd_pin)", "v(pd)", "v(refout)", "v(ready)", "kick", "vbn", "vbp"]
    data = read_columns(run_folder("powerup", f"{corner}_ramp_{ramp}_start_{start}") / "powerup.dat", names)
    time = data["time"] * 1e6
    fig = figure(4.0)
    analog = fig.add_subplot(2, 1, 1)
    logic = fig.add_subplot(2, 1, 2, sharex=analog)
    for name, label in (("v(vdd_pin)", "VDD"), ("vbp", "VBP"), ("vbn", "VBN"), ("v(refout)", "REFOUT")):
        analog.plot(time, data[name], lw=1, label=label)
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=4)
    analog.set_title(f"Power-up at {corner}, {ramp}s ramp with PD held, flops started at {start}, then a wake",
                     fontsize=9)
    logic_lanes(logic, time, data)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_powerup.png")


# FRAME
def plot_frame():
    names = ["time", "v(vdd_pin)", "v(pd)", "v(refin_src)", "v(refout)", "v(ready)", "kick"]
    data = read_columns(run_folder("frame", "tt_vref_0.3") / "frame.dat", names)
    time = data["time"] * 1e6
    fig = figure(4.0)
    analog = fig.add_subplot(2, 1, 1)
    logic = fig.add_subplot(2, 1, 2, sharex=analog)
    analog.plot(time, data["v(refin_src)"], lw=1, label="REFIN source")
    analog.plot(time, data["v(refout)"], lw=1, label="REFOUT")
    analog.set_ylabel("V")
    analog.legend(fontsize=7)
    analog.set_title("Frame at tt, vref = 0.3 V", fontsize=9)
    logic_lanes(logic, time, data)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_frame.png")


# SECOND LEVEL
def plot_hg(corner="ss_hot", vref=0.55):
    names = ["time", "v(pd)", "v(hg)", "v(gsel1)", "v(gsel0)", "v(refout)", "v(ready)"]
    data = read_columns(run_folder("hg", f"{corner}_vref_{vref}") / "hg.dat", names)
    window = (data["time"] > 1.1e-6) & (data["time"] < 3.7e-6)  # the first wake's level changes
    time = data["time"][window] * 1e6
    fig = figure(4.0)
    analog = fig.add_subplot(2, 1, 1)
    logic = fig.add_subplot(2, 1, 2, sharex=analog)
    analog.plot(time, data["v(refout)"][window], lw=1, label="REFOUT")
    for k in (8, 7, 6, 5, 4):
        analog.axhline(vref * k / 8, color="0.6", lw=0.4)
        analog.text(time[0], vref * k / 8, f"{k}/8", fontsize=6, va="bottom", color="0.4")
    analog.set_ylabel("V")
    analog.set_title(f"HG falling and rising at every code, {corner}, REFIN {vref} V", fontsize=9)
    for name, label, offset in (("v(hg)", "HG", 6.0), ("v(gsel1)", "GSEL1", 4.0), ("v(gsel0)", "GSEL0", 2.0),
                                ("v(ready)", "READY", 0.0)):
        logic.plot(time, data[name][window] + offset, lw=1)
        logic.text(time[-1], offset + 0.9, label, fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_hg.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        plot_loop()
        plot_settle()
        plot_model()
        plot_noise()
        plot_wake()
        plot_powerup()
        plot_frame()
        plot_hg()
    except MeasureError as error:
        raise SystemExit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main()
