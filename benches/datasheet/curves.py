#!/usr/bin/env python3
import csv
import math
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import (BenchError, CORNERS, ROUTED, deck, described, netlist, options,  # noqa: E402
                 printed, rows, run_all, simulate, spiceinit, table)
from vband import noise, sparam  # noqa: E402

BUILD = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "lna.toml"
R_SOURCE = 50.0

BENCHES = {
    "sparam": ROOT / "benches" / "sparam.sp",
    "noise": ROOT / "benches" / "noise.sp",
    "ports": ROOT / "benches" / "datasheet" / "ports.sp",
}
TIMEOUTS = {"sparam": 300, "noise": 300, "ports": 900}
RAW = {"sparam": "sparam.raw", "noise": "noise.raw"}
# the S-parameters and the noise figure are run in both gain modes, the port
# levels in high gain, where GAIN rests when open
MODES = {"sparam": ("high", "low"), "noise": ("high", "low"), "ports": ("high",)}
STYLES = {"high": "-", "low": "--"}

PLOT_RANGE = (40e9, 80e9)
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red",
           "fast_cold": "tab:green", "fast_hot": "tab:orange"}

# each port level is printed for the last 20 ns of its phase and for the 20 ns
# before, and the two must agree to show that the transient has settled
PORTS = {
    "iref_v": ("iref_early_v", 1e-3),
    "idd_en_high_ma": ("idd_en_high_early_ma", 1e-3),
    "idd_en_low_ma": ("idd_en_low_early_ma", 1e-3),
    "ien_high_na": ("ien_high_early_na", 1e-2),
}
LEVELS = ("en_high_v", "en_low_v", "iref_en_low_v")

COLUMNS = ("corner", "mode", "hbt", "res", "mos", "vcc_v", "temp_c", "s21_60g_db", "s11_max_db",
           "s22_max_db", "f3db_low_ghz", "f3db_high_ghz", "k_min", "delta_max", "nf_60g_db",
           "iref_v", "iref_en_low_v", "idd_en_high_ma", "idd_en_low_ma", "ien_high_na", "en_high_v",
           "en_low_v")


# limit lines of the plots, from the high-gain rows that judge every corner
def limits():
    found = {}
    for row in rows(LIMITS):
        if "corners" in row or "samples" in row or "at" in row or row.get("stretch", False):
            continue
        for key in ("min", "max"):
            if key in row:
                found[row.get("figure", "")] = row[key]
    wanted = ("sparam.s21_60g_db", "sparam.s11_max_db", "sparam.s22_max_db", "noise.nf_60g_db")
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        raise BenchError(f"no limit for {', '.join(missing)} in {LIMITS.relative_to(ROOT)}")
    return found


# each run's folder, build/datasheet/<corner>/<bench>_<mode>
def folder(corner, bench, mode):
    return BUILD / corner / f"{bench}_{mode}"


def run(corner, bench, mode, text):
    label = f"{corner} {bench} {mode}"
    path = folder(corner, bench, mode)
    output = simulate(label, path, text, TIMEOUTS[bench])
    if bench in RAW and not (path / RAW[bench]).is_file():
        raise BenchError(f"{label}: {(path / RAW[bench]).relative_to(ROOT)} was not written")
    return output


def finite(label, figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{label}: {name} is {value}")
    return figures


def sparam_figures(corner, mode):
    label = f"{corner} sparam {mode}"
    try:
        network = sparam.read_network(folder(corner, "sparam", mode) / RAW["sparam"])
        figures = sparam.figures(network)
    except (ValueError, KeyError, OSError) as error:
        raise BenchError(f"{label}: {error}")
    return network, finite(label, figures)


def noise_figures(corner, mode):
    label = f"{corner} noise {mode}"
    path = folder(corner, "noise", mode) / RAW["noise"]
    temp = CORNERS[corner]["temp"]
    try:
        frequency, inoise = noise.read_noise(path)
        curve = noise.noise_figure_db(inoise, temp, R_SOURCE)
        at_60 = noise.nf_at_db(path, temp, R_SOURCE)
    except (ValueError, KeyError, OSError) as error:
        raise BenchError(f"{label}: {error}")
    return (frequency, curve), finite(label, {"nf_60g_db": at_60})


def port_figures(corner, output):
    label = f"{corner} ports"
    found = printed(output)
    figures = {}
    for name in (*PORTS, *(early for early, _ in PORTS.values()), *LEVELS):
        if name not in found:
            raise BenchError(f"{label}: no {name} in the ngspice output")
        figures[name] = found[name]
    finite(label, figures)
    for name, (early, tolerance) in PORTS.items():
        if abs(figures[name] - figures[early]) > tolerance:
            raise BenchError(f"{label}: {name} has not settled "
                             f"({figures[early]:.6g} then {figures[name]:.6g})")
    return figures


# a row at 60 GHz is marked there alone, a row over the band along the band
def mark(axis, figure_name, value):
    if figure_name.endswith("_60g_db"):
        axis.plot([sparam.F_CENTRE / 1e9], [value], marker="_", markersize=14,
                  markeredgewidth=2, color="black", linestyle="none")
    else:
        axis.hlines(value, sparam.MATCH_BAND[0] / 1e9, sparam.MATCH_BAND[1] / 1e9,
                    color="black", linewidth=1.2)


def plot_sparam(networks, limit, path, source):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(5.5, 5.8), dpi=100,
                                gridspec_kw={"height_ratios": (1.4, 1, 1)})
    panels = (("|S21| (dB)", (1, 0), "sparam.s21_60g_db"),
              ("|S11| (dB)", (0, 0), "sparam.s11_max_db"),
              ("|S22| (dB)", (1, 1), "sparam.s22_max_db"))
    for axis, (title, (row, column), figure_name) in zip(axes, panels):
        for (corner, mode), network in networks.items():
            keep = (network.f >= PLOT_RANGE[0]) & (network.f <= PLOT_RANGE[1])
            axis.plot(network.f[keep] / 1e9, sparam.db(network.s[keep, row, column]),
                      color=COLOURS[corner], linewidth=1.2, linestyle=STYLES[mode],
                      label=corner if mode == first(networks) else None)
        mark(axis, figure_name, limit[figure_name])
        axis.axvspan(sparam.MATCH_BAND[0] / 1e9, sparam.MATCH_BAND[1] / 1e9, color="0.9")
        axis.set_ylabel(title)
        axis.grid(True, linewidth=0.3)
    axes[0].plot([], [], color="0.3", linestyle=STYLES["low"], label="low gain")
    axes[0].legend(fontsize=7, ncol=3)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[-1].set_xlim(PLOT_RANGE[0] / 1e9, PLOT_RANGE[1] / 1e9)
    save(figure, path, source)


def plot_nf(curves, limit, path, source):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for (corner, mode), (frequency, curve) in curves.items():
        axis.plot(frequency / 1e9, curve, color=COLOURS[corner], linewidth=1.2,
                  linestyle=STYLES[mode], label=corner if mode == first(curves) else None)
    axis.plot([], [], color="0.3", linestyle=STYLES["low"], label="low gain")
    mark(axis, "noise.nf_60g_db", limit["noise.nf_60g_db"])
    axis.axvspan(sparam.MATCH_BAND[0] / 1e9, sparam.MATCH_BAND[1] / 1e9, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, path, source)


def first(curves):
    return next(iter(curves))[1]


def save(figure, path, source):
    figure.tight_layout()
    made = f"made by make datasheet-curves (benches/datasheet/curves.py) on the {source}"
    figure.savefig(path, metadata={"Description": made}, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    chosen = options("S-parameter and noise curves and port levels of the extracted core with "
                     "its routes, in both gain modes at the sign-off corners",
                     tuple(CORNERS)).parse_args()
    spiceinit()
    limit = limits()
    path, extracted = netlist(chosen)
    source = described(path)
    corners = {corner: CORNERS[corner] for corner in chosen.corners}
    modes = {bench: [mode for mode in MODES[bench] if mode in chosen.modes] for bench in BENCHES}
    decks = {(corner, bench, mode): deck(bench_path, values, netlist=path, extracted=extracted,
                                         mode=mode)
             for corner, values in corners.items() for bench, bench_path in BENCHES.items()
             for mode in modes[bench]}
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    outputs, failures = run_all(decks, run, chosen.workers)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {line}" for line in failures))

    # figures
    networks, curves, records = {}, {}, []
    for mode in modes["sparam"]:
        for corner, values in corners.items():
            networks[(corner, mode)], sparams = sparam_figures(corner, mode)
            curves[(corner, mode)], noises = noise_figures(corner, mode)
            ports = (port_figures(corner, outputs[(corner, "ports", mode)])
                     if mode in modes["ports"] else {})
            record = {"corner": corner, "mode": mode, "hbt": values["hbt"], "res": values["res"],
                      "mos": values["mos"], "vcc_v": values["vdd"], "temp_c": values["temp"],
                      **sparams, **noises, **ports}
            records.append({column: record[column] for column in COLUMNS if column in record})

    # plots, into the datasheet for a whole record of the routed core only
    whole = (path == ROUTED and list(corners) == list(CORNERS)
             and modes["sparam"] == list(MODES["sparam"]))
    pictures = DOC if whole else BUILD
    plot_sparam(networks, limit, pictures / "datasheet_sparam.png", source)
    plot_nf(curves, limit, pictures / "datasheet_nf.png", source)

    # table
    table_path = BUILD / "figures.csv"
    with open(table_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in record.items()})

    print(f"{source} with the coil models at the sign-off corners")
    for mode in modes["sparam"]:
        own = [record for record in records if record["mode"] == mode]
        shown = [column for column in COLUMNS[2:] if column not in ("hbt", "res", "mos")
                 and column in own[0]]
        lines = [[f"figure, {mode} gain", *corners]]
        for column in shown:
            lines.append([column, *(f"{record[column]:.4g}" for record in own)])
        print(table(lines))
    print(f"wrote {table_path.relative_to(ROOT)}")
    for name in ("datasheet_sparam.png", "datasheet_nf.png"):
        picture = pictures / name
        print(f"wrote {picture.relative_to(ROOT)} ({picture.stat().st_size / 1000:.0f} kB)")
    if not whole:
        print("the datasheet's pictures take only a whole record of the routed core in both "
              "modes, so these went into the build folder")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"datasheet-curves: {error}", file=sys.stderr)
        sys.exit(1)
