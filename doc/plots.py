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
NOTE = "extracted core, signoff run signoff/refbuf.toml; made by make plots"


def run_folder(bench, name):
    folder = RUNS / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing; run `make signoff` first")
    return folder


def figure(height=3.2):
    fig = plt.figure(figsize=(6.0, height), dpi=100)
    fig.text(0.99, 0.01, NOTE, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig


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
def plot_settle():
    fig = figure()
    axes = fig.add_subplot(1, 1, 1)
    for corner in CORNERS:
        data = read_columns(run_folder("settle", corner) / "settle.dat", ["time", "v(refin_src)", "v(refout)"])
        time = data["time"]
        window = (time > 1.95e-6) & (time < 2.3e-6)
        axes.plot((time[window] - 2e-6) * 1e9, data["v(refout)"][window], lw=1, label=corner)
    axes.set_xlabel("time after the REFIN step (ns)")
    axes.set_ylabel("REFOUT (V)")
    axes.set_title("Rising 0.25 V step, kicker off", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_settle.png")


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
    for name, label, offset in (("v(pd)", "PD", 4.0), ("kick", "KICK", 2.0), ("v(ready)", "READY", 0.0)):
        logic.plot(time, data[name] + offset, lw=1)
        logic.text(time[-1], offset + 0.9, label, fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "refbuf_frame.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        plot_loop()
        plot_settle()
        plot_frame()
    except MeasureError as error:
        raise SystemExit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main()
