import argparse
import json
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# SWEEP GRID
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lmin": 0.15},
    "nfet_01v8_lvt": {"polarity": "n", "lmin": 0.15},
    "pfet_01v8": {"polarity": "p", "lmin": 0.15},
    "pfet_01v8_lvt": {"polarity": "p", "lmin": 0.35},
}
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 85),
    "ff_hot": ("ff", 85),
}
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
VDS = (0.2, 0.3, 0.5, 0.9)
VGS_STOP = 1.8
VGS_STEP = 0.005
WIDTH = 10.0  # um, one finger in the widest model bin
DIFFUSION = 0.29  # um, source and drain extension
QUANTITIES = ("id", "gm", "gds", "cgg", "vdsat", "vth")
TIMEOUT = 300


class SweepError(RuntimeError):
    pass


def lengths(device):
    return [l for l in LENGTHS if l >= DEVICES[device]["lmin"] - 1e-9]


def vgs_axis():
    count = int(round(VGS_STOP / VGS_STEP)) + 1
    return np.round(np.linspace(0.0, VGS_STOP, count), 6)


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"model library not found: {path}")
    return path


def instance(i, j):
    return f"xm{i}_{j}"


def vector(device, inst, quantity):
    return f"@m.{inst}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, corner, lib=None):
    """ngspice deck that sweeps VGS once for every (L, VDS) instance of one device."""
    if device not in DEVICES:
        raise SweepError(f"unknown device {device}")
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner}")
    lib = lib or library()
    process, temp = CORNERS[corner]
    sign = -1 if DEVICES[device]["polarity"] == "p" else 1
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)

    lines = [
        f"* gm/ID sweep of {device} at {corner}",
        f".lib {lib} {process}",
        f".temp {temp}",
        "vgs g 0 0",
        f"egate gate 0 g 0 {sign}",
    ]
    saves = []
    for j, vds in enumerate(VDS):
        lines.append(f"vds{j} d{j} 0 {sign * vds:g}")
        for i, length in enumerate(lengths(device)):
            inst = instance(i, j)
            lines.append(
                f"{inst} d{j} gate 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
            )
            saves += [vector(device, inst, q) for q in QUANTITIES]

    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for k in range(0, len(saves), 12):
        lines.append("save " + " ".join(saves[k:k + 12]))
    lines += [f"dc vgs 0 {VGS_STOP} {VGS_STEP}", "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RAW FILE
def read_raw(path):
    """Vectors of a real binary ngspice raw file, keyed by plain lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"ngspice wrote no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise SweepError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if "real" not in fields.get("Flags", ""):
        raise SweepError(f"{path}: expected real data, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SweepError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise SweepError(f"{path}: header lists {len(names)} of {count} variables")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise SweepError(f"{path}: {data.size} values where {count * points} were expected")
    data = data.reshape(points, count)

    vectors = {}
    for k, name in enumerate(names):
        name = name.lower()
        if name[:2] in ("i(", "v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = data[:, k].copy()
    return vectors


def collect(vectors, device, vgs):
    """Arrays of shape (L, VDS, VGS) for every quantity, as magnitudes."""
    sweep = vectors.get("v-sweep")
    if sweep is None:
        raise SweepError("raw file has no v-sweep vector")
    if sweep.shape != vgs.shape or not np.allclose(sweep, vgs, atol=1e-9):
        raise SweepError(f"VGS axis has {sweep.size} points, expected {vgs.size} from 0 to {VGS_STOP} V")
    shape = (len(lengths(device)), len(VDS), vgs.size)
    arrays = {q: np.empty(shape) for q in QUANTITIES}
    for i in range(shape[0]):
        for j in range(shape[1]):
            for q in QUANTITIES:
                name = vector(device, instance(i, j), q)
                if name not in vectors:
                    raise SweepError(f"missing vector {name}")
                values = vectors[name]
                if not np.all(np.isfinite(values)):
                    raise SweepError(f"non-finite value in {name}")
                arrays[q][i, j] = values
    for q in ("id", "vdsat", "vth"):
        arrays[q] = np.abs(arrays[q])
    return arrays


# RUNS
def run(device, corner, out_dir, lib=None):
    """Sweep one device at one corner and write <device>_<corner>.npz to out_dir."""
    out_dir = Path(out_dir)
    run_dir = out_dir / "runs" / f"{device}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.raw", "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / "deck.sp").write_text(deck(device, corner, lib))

    start = time.monotonic()
    try:
        with open(run_dir / "ngspice.log", "w") as log:
            result = subprocess.run(
                ["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=log,
                stderr=subprocess.STDOUT, timeout=TIMEOUT,
            )
    except FileNotFoundError as error:
        raise SweepError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{device} {corner}: ngspice timed out after {TIMEOUT} s") from error
    seconds = time.monotonic() - start
    log_text = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"{device} {corner}: ngspice exited with {result.returncode}, see {run_dir}/ngspice.log")
    errors = [line for line in log_text.splitlines() if "error" in line.lower()]
    if errors:
        raise SweepError(f"{device} {corner}: ngspice reported {errors[0]!r}")
    expected_temp = f"TEMP = {CORNERS[corner][1]:.6f}"
    if expected_temp not in log_text:
        raise SweepError(f"{device} {corner}: log does not show {expected_temp}")

    vgs = vgs_axis()
    arrays = collect(read_raw(run_dir / "sweep.raw"), device, vgs)
    target = out_dir / f"{device}_{corner}.npz"
    partial = out_dir / f"{device}_{corner}.partial.npz"
    np.savez_compressed(
        partial, device=device, corner=corner, process=CORNERS[corner][0],
        temp=CORNERS[corner][1], width=WIDTH, l=np.array(lengths(device)),
        vds=np.array(VDS), vgs=vgs, **arrays,
    )
    partial.replace(target)
    return target, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice gm/ID sweeps of single devices")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid" / "sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    index = out_dir / "index.json"
    index.unlink(missing_ok=True)
    lib = library()
    jobs = [(d, c) for d in (args.device or DEVICES) for c in (args.corner or CORNERS)]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        futures = [pool.submit(run, d, c, out_dir, lib) for d, c in jobs]
        try:
            results = [f.result() for f in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    wall = time.monotonic() - start
    cpu = sum(seconds for _, seconds in results)

    index.write_text(json.dumps({
        "runs": [path.name for path, _ in results],
        "width_um": WIDTH, "vds": VDS, "vgs_step": VGS_STEP,
        "lengths": {d: lengths(d) for d in DEVICES},
    }, indent=1) + "\n")
    print(f"{len(jobs)} sweeps, {cpu:.1f} s of ngspice, {wall:.1f} s wall")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        raise SystemExit(f"gmid.sweep: {error}")
