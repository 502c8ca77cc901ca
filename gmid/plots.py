import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gmid import tables

ROOT = Path(__file__).resolve().parent.parent
DEVICES = {"nfet_01v8": "-", "pfet_01v8_lvt": "--"}
LENGTHS = (0.5, 1.0, 2.0, 4.0)
CORNER = "tt"
VDS = 0.5
PLOTS = {
    "gmid_idw.png": ("id_w", 1e6, "ID/W (uA/um)", "log", (1e-4, 1e2)),
    "gmid_ft.png": ("ft", 1e-6, "ft (MHz)", "log", (1e-2, 2e4)),
    "gmid_gain.png": ("gain", 1.0, "gm/gds", "linear", (0, 300)),
}


def plot(name, quantity, scale, label, yscale, ylimits, loaded, out_dir):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for device, style in DEVICES.items():
        table = loaded[device]
        j = int(np.flatnonzero(np.isclose(table.vds, VDS))[0])
        for color, length in zip(colors, LENGTHS):
            i = table.length_index(length)
            start = int(np.argmax(table.data["gmid"][i, j]))
            axes.plot(table.data["gmid"][i, j, start:], table.data[quantity][i, j, start:] * scale,
                      style, color=color, linewidth=1.2, label=f"{device} L={length:g}")
    axes.set_xlabel("gm/ID (1/V)")
    axes.set_ylabel(label)
    axes.set_yscale(yscale)
    axes.set_xlim(3, 28)
    axes.set_ylim(*ylimits)
    axes.grid(True, which="both", alpha=0.3)
    width = loaded[next(iter(DEVICES))].width
    axes.set_title(f"{CORNER}, 27 C, VDS = {VDS:g} V, W = {width:g} um", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.99, 0.01, "make gmid-plots", ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    path = Path(out_dir) / name
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID plots for the documentation")
    parser.add_argument("--tables", default=str(tables.TABLE_DIR))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    loaded = {device: tables.load(device, CORNER, args.tables) for device in DEVICES}
    for name, spec in PLOTS.items():
        print(plot(name, *spec, loaded, args.out))


if __name__ == "__main__":
    try:
        main()
    except tables.TableError as error:
        raise SystemExit(f"gmid.plots: {error}")
