import argparse
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid" / "tables"
SWEEP_DIR = ROOT / "build" / "gmid" / "sweep"
QUANTITIES = ("gmid", "id_w", "gain", "ft", "vdsat", "vth")
LENGTH_TOLERANCE = 1e-6


class TableError(RuntimeError):
    pass


def derive(id, gm, gds, cgg, vdsat, width):
    """gm/ID (1/V), ID/W (A/um), gm/gds, ft (Hz) and Vdsat (V) from operating-point arrays."""
    id, gm, gds, cgg, vdsat = (np.asarray(a, dtype=float) for a in (id, gm, gds, cgg, vdsat))
    for name, values in (("id", id), ("gds", gds), ("cgg", cgg)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise TableError(f"{name} must be finite and positive everywhere")
    if not np.all(np.isfinite(gm)) or not np.all(np.isfinite(vdsat)):
        raise TableError("gm and vdsat must be finite everywhere")
    if not width > 0:
        raise TableError(f"width must be positive, got {width}")
    return {
        "gmid": gm / id,
        "id_w": id / width,
        "gain": gm / gds,
        "ft": gm / (2 * np.pi * cgg),
        "vdsat": vdsat,
    }


@dataclass
class Table:
    device: str
    corner: str
    width: float
    l: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    data: dict  # quantity -> array (L, VDS, VGS)

    def length_index(self, l):
        hits = np.flatnonzero(np.abs(self.l - l) < LENGTH_TOLERANCE)
        if hits.size != 1:
            listed = ", ".join(f"{x:g}" for x in self.l)
            raise TableError(f"L = {l:g} um is not a table length of {self.device} (tables hold {listed})")
        return int(hits[0])

    def curve(self, i, j, gmid):
        """Quantities at one gm/ID of one (L, VDS) curve, on the side where gm/ID falls with VGS.

        Some pfet_01v8 curves have a small hump, so gm/ID is not monotonic in VGS everywhere.
        The crossing at the highest VGS is taken, which is the strong-inversion side.
        """
        values = self.data["gmid"][i, j]
        if gmid > values.max():
            raise TableError(f"gm/ID = {gmid:g} is outside the table, above the peak {values.max():.2f} of {self.where(i, j)}")
        k = int(np.flatnonzero(values >= gmid)[-1])
        if k == values.size - 1:
            raise TableError(
                f"gm/ID = {gmid:g} is outside the table, below {values[-1]:.2f} at VGS = {self.vgs[-1]:g} V of {self.where(i, j)}"
            )
        weight = (values[k] - gmid) / (values[k] - values[k + 1])
        point = {"vgs": float(self.vgs[k] + weight * (self.vgs[k + 1] - self.vgs[k]))}
        for name in QUANTITIES[1:]:
            low, high = self.data[name][i, j, k:k + 2]
            if name == "id_w":
                point[name] = float(low * (high / low) ** weight)
            else:
                point[name] = float(low + weight * (high - low))
        return point

    def where(self, i, j):
        return f"{self.device} at {self.corner}, L = {self.l[i]:g} um, VDS = {self.vds[j]:g} V"

    def lookup(self, gmid, l, vds):
        """Operating point at gm/ID, a table L, and VDS interpolated linearly between table values."""
        i = self.length_index(l)
        if not self.vds[0] - 1e-9 <= vds <= self.vds[-1] + 1e-9:
            raise TableError(
                f"VDS = {vds:g} V is outside the table range {self.vds[0]:g} to {self.vds[-1]:g} V of {self.device}"
            )
        exact = np.flatnonzero(np.abs(self.vds - vds) < 1e-9)
        if exact.size:
            return self.curve(i, int(exact[0]), gmid)
        j = int(np.searchsorted(self.vds, vds)) - 1
        weight = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        low, high = self.curve(i, j, gmid), self.curve(i, j + 1, gmid)
        return {k: (1 - weight) * low[k] + weight * high[k] for k in low}


def from_raw(device, corner, width, l, vds, vgs, id, gm, gds, cgg, vdsat, vth):
    data = derive(id, gm, gds, cgg, vdsat, width)
    data["vth"] = np.asarray(vth, dtype=float)
    return Table(device, corner, float(width), np.asarray(l, dtype=float),
                 np.asarray(vds, dtype=float), np.asarray(vgs, dtype=float), data)


# FILES
def table_path(device, corner, directory=TABLE_DIR):
    return Path(directory) / f"{device}_{corner}.npz"


def save(table, directory=TABLE_DIR):
    path = table_path(table.device, table.corner, directory)
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, device=table.device, corner=table.corner, width=table.width,
                        l=table.l, vds=table.vds, vgs=table.vgs, **table.data)
    partial.replace(path)
    return path


def load(device, corner, directory=TABLE_DIR):
    path = table_path(device, corner, directory)
    if not path.is_file():
        raise TableError(f"no table {path}; run `make gmid-tables`")
    with np.load(path) as archive:
        missing = [k for k in ("width", "l", "vds", "vgs", *QUANTITIES) if k not in archive]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        data = {k: archive[k] for k in QUANTITIES}
        table = Table(str(archive["device"]), str(archive["corner"]), float(archive["width"]),
                      archive["l"], archive["vds"], archive["vgs"], data)
    shape = (table.l.size, table.vds.size, table.vgs.size)
    for name, values in data.items():
        if values.shape != shape:
            raise TableError(f"{path}: {name} has shape {values.shape}, expected {shape}")
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{path} holds {table.device} at {table.corner}")
    return table


def build(sweep_dir=SWEEP_DIR, out_dir=TABLE_DIR):
    sweep_dir, out_dir = Path(sweep_dir), Path(out_dir)
    index = sweep_dir / "index.json"
    if not index.is_file():
        raise TableError(f"no sweep index {index}; run `python3 -m gmid.sweep`")
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "index.json").unlink(missing_ok=True)

    written = []
    for name in json.loads(index.read_text())["runs"]:
        path = sweep_dir / name
        if not path.is_file():
            raise TableError(f"sweep file {path} is listed but missing")
        with np.load(path) as raw:
            table = from_raw(str(raw["device"]), str(raw["corner"]), float(raw["width"]),
                             raw["l"], raw["vds"], raw["vgs"], raw["id"], raw["gm"],
                             raw["gds"], raw["cgg"], raw["vdsat"], raw["vth"])
        written.append(save(table, out_dir).name)

    (out_dir / "index.json").write_text(json.dumps({"tables": written}, indent=1) + "\n")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables from the raw sweeps")
    parser.add_argument("--sweep", default=str(SWEEP_DIR))
    parser.add_argument("--out", default=str(TABLE_DIR))
    args = parser.parse_args(argv)
    written = build(args.sweep, args.out)
    print(f"{len(written)} tables in {args.out}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        raise SystemExit(f"gmid.tables: {error}")
