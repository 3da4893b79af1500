#!/usr/bin/env python3
import csv
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from kit import BenchError, folder, ngspice  # noqa: E402

BENCHES = ROOT / "benches" / "technique"
BUILD = ROOT / "build" / "technique"
DOC = ROOT / "doc"

CORNERS = {
    "typ": ("hbt_typ", 27),
    "slow_hot": ("hbt_wcs", 85),
}
JOPT_COUNTS = (4, 8)
JOPT_POINTS = 25
SIZE_COUNTS = (4, 6, 8, 10, 12)
MIRROR_RATIO = 4
TIMEOUT = 300
WORKERS = 3
FREQUENCY = 60e9
Z0 = 50.0

FIELDS = [
    "nx", "j_ma", "ic_ma", "vbe_v", "vce1_v", "nfmin_db", "rn_ohm",
    "re_zopt_ohm", "im_zopt_ohm", "s21_db", "ga_db", "ft_ghz",
]
SCALE = {"j_ma": 1e3, "ic_ma": 1e3, "ft_ghz": 1e-9}


def run(name, deck, corner, defines=()):
    path = folder(BUILD / name)
    shutil.copy(BENCHES / deck, path / deck)
    library, temperature = CORNERS[corner]
    (path / "setup.inc").write_text(f".lib cornerHBT.lib {library}\n.temp {temperature}\n")
    stdout = ngspice(name, path, deck, TIMEOUT, defines)

    rows = []
    for line in stdout.splitlines():
        if not line.startswith("point"):
            continue
        words = line.split()[1:]
        if len(words) != len(FIELDS):
            raise BenchError(f"{name}: unparsed line: {line}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{name}: unparsed line: {line}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name}: non-finite result: {line}")
        row = {"corner": corner}
        for field, value in zip(FIELDS, values):
            row[field] = value * SCALE.get(field, 1.0)
        row["nx"] = int(values[0])
        rows.append(row)
    return rows


def vertex(rows):
    density = np.array([row["j_ma"] for row in rows])
    noise = np.array([row["nfmin_db"] for row in rows])
    least = int(np.argmin(noise))
    if least == 0 or least == len(rows) - 1:
        raise BenchError("least NFmin lies at the end of the density sweep")
    picked = slice(least - 1, least + 2)
    a, b, c = np.polyfit(density[picked], noise[picked], 2)
    return rows[least], -b / (2 * a), c - b * b / (4 * a)


def tuned_noise(row):
    reactance = 1j * row["im_zopt_ohm"]
    source = 1 / (Z0 + reactance)
    optimum = 1 / (row["re_zopt_ohm"] + reactance)
    least = 10 ** (row["nfmin_db"] / 10)
    factor = least + row["rn_ohm"] / source.real * abs(source - optimum) ** 2
    return 10 * math.log10(factor)


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner"] + FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def plot_jopt(rows, jopt, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.6), dpi=100)
    for corner, style in (("typ", "-"), ("slow_hot", "--")):
        for nx, color in zip(JOPT_COUNTS, ("tab:blue", "tab:red")):
            curve = [row for row in rows if row["corner"] == corner and row["nx"] == nx]
            density = [row["j_ma"] for row in curve]
            top.plot(density, [row["nfmin_db"] for row in curve], style, color=color,
                     label=f"Nx={nx} {corner}")
            bottom.plot(density, [row["re_zopt_ohm"] for row in curve], style, color=color)
    for axis in (top, bottom):
        axis.axvline(jopt, color="gray", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    bottom.axhline(Z0, color="gray", linewidth=0.8, linestyle=":")
    top.set_ylabel("NFmin at 60 GHz (dB)")
    bottom.set_ylabel("Re(Zopt) (ohm)")
    bottom.set_xlabel("cascode collector current per emitter (mA)")
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_size(rows, jopt, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.6), dpi=100)
    for corner, style in (("typ", "o-"), ("slow_hot", "s--")):
        curve = [row for row in rows if row["corner"] == corner]
        counts = [row["nx"] for row in curve]
        top.plot(counts, [row["re_zopt_ohm"] for row in curve], style, label=corner)
        bottom.plot(counts, [row["nfmin_db"] for row in curve], style)
    top.axhline(Z0, color="gray", linewidth=0.8, linestyle=":")
    top.set_ylabel("Re(Zopt) (ohm)")
    bottom.set_ylabel("NFmin at 60 GHz (dB)")
    bottom.set_xlabel(f"emitter count Nx at {jopt:g} mA per emitter")
    bottom.set_xticks(SIZE_COUNTS)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def check_count(name, rows, expected):
    if len(rows) != expected:
        raise BenchError(f"{name}: {len(rows)} points printed, {expected} expected")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(exist_ok=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {corner: pool.submit(run, f"jopt_{corner}", "jopt.sp", corner)
                for corner in CORNERS}
        jopt_rows = {corner: job.result() for corner, job in jobs.items()}
    for corner, rows in jopt_rows.items():
        check_count(f"jopt_{corner}", rows, JOPT_POINTS * len(JOPT_COUNTS))

    print("least NFmin at 60 GHz (grid point, parabola vertex):")
    for corner, rows in jopt_rows.items():
        for nx in JOPT_COUNTS:
            least, density, noise = vertex([row for row in rows if row["nx"] == nx])
            print(f"  {corner:8s} Nx={nx:2d}  {least['j_ma']:.2f} mA  {least['nfmin_db']:.3f} dB"
                  f"  vertex {density:.3f} mA  {noise:.3f} dB")

    # jopt is the grid point of the nx=4 typical sweep, not the vertex, to keep a round current
    least, _, _ = vertex([row for row in jopt_rows["typ"] if row["nx"] == JOPT_COUNTS[0]])
    jopt = round(least["j_ma"], 2)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {corner: pool.submit(run, f"size_{corner}", "size.sp", corner,
                                    [("jbias", f"{jopt:g}")])
                for corner in CORNERS}
        size_rows = {corner: job.result() for corner, job in jobs.items()}
    for corner, rows in size_rows.items():
        check_count(f"size_{corner}", rows, len(SIZE_COUNTS))

    jopt_all = jopt_rows["typ"] + jopt_rows["slow_hot"]
    size_all = size_rows["typ"] + size_rows["slow_hot"]
    write_csv(BUILD / "jopt.csv", jopt_all)
    write_csv(BUILD / "size.csv", size_all)
    plot_jopt(jopt_all, jopt, DOC / "technique_jopt.png")
    plot_size(size_all, jopt, DOC / "technique_size.png")
    for name in ("technique_jopt.png", "technique_size.png"):
        if (DOC / name).stat().st_size >= 100_000:
            raise BenchError(f"{name} is 100 kB or larger")

    # q1 feeds a 4:1 mirror, so only multiples of four are candidates
    candidates = [row for row in size_rows["typ"] if row["nx"] % MIRROR_RATIO == 0]
    chosen = min(candidates, key=lambda row: abs(row["re_zopt_ohm"] - Z0))
    omega = 2 * math.pi * FREQUENCY
    emitter = Z0 / (2 * math.pi * chosen["ft_ghz"] * 1e9)
    base = chosen["im_zopt_ohm"] / omega
    print(f"Jopt {jopt:g} mA per emitter, Nx={chosen['nx']}, "
          f"stage-1 current {jopt * chosen['nx']:.2f} mA")
    print(f"at the chosen point: NFmin {chosen['nfmin_db']:.3f} dB, Rn {chosen['rn_ohm']:.1f} ohm, "
          f"Zopt {chosen['re_zopt_ohm']:.1f} + j{chosen['im_zopt_ohm']:.1f} ohm")
    print(f"fT {chosen['ft_ghz']:.1f} GHz, Le {emitter * 1e12:.1f} pH, "
          f"Im(Zopt)/omega {base * 1e12:.1f} pH, Lb first cut {(base - emitter) * 1e12:.1f} pH")
    for row in candidates:
        print(f"Nx={row['nx']:2d}: NF {tuned_noise(row):.3f} dB from a 50 ohm source "
              f"with the reactance of Zopt (NFmin {row['nfmin_db']:.3f} dB)")
    print(f"wrote {BUILD / 'jopt.csv'}, {BUILD / 'size.csv'}, "
          f"{DOC / 'technique_jopt.png'}, {DOC / 'technique_size.png'}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"technique: {error}", file=sys.stderr)
        sys.exit(1)
