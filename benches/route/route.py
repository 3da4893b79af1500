#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import ROUTES, BenchError, CORNERS, drawn_routes, flat, folder, ngspice  # noqa: E402
from kit import netlist, options, run_all, spiceinit, table, with_routes  # noqa: E402
from kit import deck as bench_deck  # noqa: E402
from vband import band, rawfile, routes, sparam  # noqa: E402
from vband.ringing import swing  # noqa: E402

BENCHES = ROOT / "benches" / "route"
BUILD = ROOT / "build" / "route"

# every logged route with a place, all scaled together
SCALES = (0.0, 1.0, 1.5)
RUN_CORNERS = ("fast_cold", "fast_hot")

# sweeps of sparam.sp and impedance.sp
SPARAM_SWEEP = (1e9, 150e9, 597)
PROBE_SWEEP = (1e9, 300e9, 1197)

# enable.sp
STOP = 36e-9
EARLY = (1.1e-9, 3.1e-9)
WINDOW = 2e-9
MAX_STEP = 0.3e-12
RING_LIMIT = 1e-3
NODES = {
    "c1": "v(xcore.xs1.c1)",
    "c3": "v(xcore.xs2.c3)",
    "rfout": "v(rfout)",
}

# impedance.sp, c2 being a port of the core and a node of the deck
PROBES = {
    "c1": ("probe_c1.raw", "v(xcore.xs1.c1)"),
    "c2": ("probe_c2.raw", "v(c2)"),
    "c3": ("probe_c3.raw", "v(xcore.xs2.c3)"),
}

K_LIMIT = 1.5
DELTA_LIMIT = 1.0
DECKS = ("sparam", "enable", "impedance")
TIMEOUTS = {"sparam": 300, "enable": 900, "impedance": 300}

MATCH = ("s21_60g_db", "s11_max_db", "s22_max_db", "f3db_low_ghz", "f3db_high_ghz")
STABILITY = ("k_min", "k_min_ghz", "delta_max", "delta_max_ghz")


def label(scale):
    return f"x{scale:g}".replace(".", "p")


def arguments():
    parser = options("K, match, band, ringing and probe impedance with every logged route "
                     "of the drawing scaled", tuple(CORNERS), default=RUN_CORNERS)
    parser.add_argument("--route", action="append", default=[], metavar="NAME=LENGTH",
                        help="length in um in place of the logged one, NAME a logged route "
                             "with an at place; repeated for several")
    chosen = parser.parse_args()
    if chosen.schematic or chosen.no_routes:
        parser.error("the sweep places the logged routes in the extracted core, so "
                     "--schematic and --no-routes do not apply")
    return chosen


# --route cd1_loop=26.5 gives a route another length, for a loop counted to
# another ground than the drawing's
def lengths(found, given):
    by_name = {route.name: route for route in found}
    changed = {}
    for word in given:
        name, _, length = word.partition("=")
        route = by_name.get(name)
        if route is None or not route.simulated:
            placed = ", ".join(route.name for route in routes.simulated(found))
            raise BenchError(f"cannot read --route {word!r}, expected NAME=LENGTH with NAME "
                             f"one of {placed}")
        try:
            value = float(length)
        except ValueError:
            raise BenchError(f"cannot read the length in --route {word!r}")
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"--route {word!r} is not a length")
        changed[name] = value
    return [dataclasses.replace(route, length_um=changed[route.name])
            if route.name in changed else route for route in found]


def run(corner, mode, scale, bench, core):
    name = f"{corner}_{mode}_{label(scale)}_{bench}"
    path = folder(BUILD / name)
    (path / "lna_core.spice").write_text(core)
    text = bench_deck(ROOT / "benches" / "sparam.sp" if bench == "sparam" else
                      BENCHES / f"{bench}.sp", CORNERS[corner],
                      netlist=path / "lna_core.spice", extracted=True, mode=mode)
    (path / "deck.sp").write_text(text)
    ngspice(name, path, "deck.sp", TIMEOUTS[bench])
    readers = {"sparam": small_signal, "enable": ringing, "impedance": probe}
    return readers[bench](name, path)


def check_sweep(name, frequency, sweep):
    low, high, points = sweep
    if (len(frequency) != points or abs(frequency[0] - low) > 1e-6 * low
            or abs(frequency[-1] - high) > 1e-6 * high):
        raise BenchError(f"{name}: the sweep is not {points} points from "
                         f"{low / 1e9:g} to {high / 1e9:g} GHz")


def small_signal(name, path):
    raw = path / "sparam.raw"
    if not raw.is_file():
        raise BenchError(f"{name}: {raw} was not written")
    try:
        network = sparam.read_network(raw)
        check_sweep(name, network.f, SPARAM_SWEEP)
        figures = sparam.figures(network)
        k_at = band.worst(network.f, np.asarray(network.stability, dtype=float),
                          *sparam.STABILITY_BAND, kind="min").at
        delta_at = band.worst(network.f, sparam.delta(network),
                              *sparam.STABILITY_BAND, kind="max").at
    except (ValueError, KeyError) as error:
        raise BenchError(f"{name}: {error}")
    return dict(figures, k_min_ghz=k_at / 1e9, delta_max_ghz=delta_at / 1e9)


def ringing(name, path):
    raw = path / "enable.raw"
    if not raw.is_file():
        raise BenchError(f"{name}: {raw} was not written")
    vectors = {node: flat(vector) for node, vector in NODES.items()}
    try:
        plot = rawfile.read(raw).plot(vectors=tuple(vectors.values()))
    except rawfile.RawFileError as error:
        raise BenchError(f"{name}: {error}")
    time_axis = np.asarray(plot.scale.real, dtype=float)
    if abs(time_axis[-1] - STOP) > 1e-3 * WINDOW:
        raise BenchError(f"{name}: the transient stops at {time_axis[-1] * 1e9:g} ns, "
                         f"not {STOP * 1e9:g} ns")
    late = (STOP - WINDOW, STOP)
    observed = time_axis >= EARLY[0]
    step = float(np.max(np.diff(time_axis[observed])))
    if step > MAX_STEP * (1 + 1e-6):
        raise BenchError(f"{name}: the step reaches {step * 1e12:.3f} ps after "
                         f"{EARLY[0] * 1e9:g} ns, more than {MAX_STEP * 1e12:g} ps")

    figures = {"max_step_ps": step * 1e12}
    for node, name_in_plot in vectors.items():
        values = np.asarray(plot[name_in_plot])
        if np.iscomplexobj(values):
            values = values.real
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name}: {name_in_plot} is not finite")
        try:
            for window, (start, stop) in (("early", EARLY), ("late", late)):
                peak, high = swing(time_axis, values, start, stop)
                figures[f"{node}_{window}_pp_mv"] = peak * 1e3
                figures[f"{node}_{window}_hf_mv"] = high * 1e3
        except ValueError as error:
            raise BenchError(f"{name}: {name_in_plot}: {error}")
    return figures


# frequencies in GHz where Im(Z) crosses zero with Re(Z) < 0
def negative_crossings(frequency, impedance):
    found = []
    reactance = impedance.imag
    for i in range(len(frequency) - 1):
        a, b = reactance[i], reactance[i + 1]
        if a == 0 or a * b > 0:
            continue
        at = frequency[i] - a * (frequency[i + 1] - frequency[i]) / (b - a)
        if np.interp(at, frequency, impedance.real) < 0:
            found.append(at / 1e9)
    return found


def crossings(name, raw, name_in_plot):
    if not raw.is_file():
        raise BenchError(f"{name}: {raw} was not written")
    try:
        plot = rawfile.read(raw).plot(vectors=(name_in_plot,))
    except rawfile.RawFileError as error:
        raise BenchError(f"{name}: {error}")
    frequency = np.asarray(plot.scale.real, dtype=float)
    check_sweep(name, frequency, PROBE_SWEEP)
    impedance = np.asarray(plot[name_in_plot], dtype=complex)
    if not np.all(np.isfinite(impedance)):
        raise BenchError(f"{name}: {name_in_plot} is not finite")
    return negative_crossings(frequency, impedance)


def probe(name, path):
    return {f"{node}_negative_ghz": crossings(name, path / raw, flat(vector))
            for node, (raw, vector) in PROBES.items()}


def listed(values):
    return " ".join(f"{value:.1f}" for value in values) if values else "none"


def findings(results):
    found = []
    for (corner, mode, scale), figures in sorted(results.items()):
        run_name = f"{corner}, {mode} gain, {scale:g} x the routes"
        if scale == max(SCALES) and not figures["k_min"] >= K_LIMIT:
            found.append(f"{run_name}: K falls to {figures['k_min']:.3f} at "
                         f"{figures['k_min_ghz']:.2f} GHz, under {K_LIMIT:g}")
        elif not figures["k_min"] > 1:
            found.append(f"{run_name}: K falls to {figures['k_min']:.3f} at "
                         f"{figures['k_min_ghz']:.2f} GHz")
        if not figures["delta_max"] < DELTA_LIMIT:
            found.append(f"{run_name}: |delta| reaches {figures['delta_max']:.3f} "
                         f"at {figures['delta_max_ghz']:.2f} GHz")
        for node in NODES:
            early = figures[f"{node}_early_hf_mv"]
            late = figures[f"{node}_late_hf_mv"]
            if not (late < RING_LIMIT * 1e3 and late < early):
                found.append(f"{run_name}: {node} rings {late:.4g} mV peak-to-peak "
                             f"in the last 2 ns, {early:.4g} mV after the edge")
    return found


def report(results, placed):
    print(f"routes of {ROUTES.relative_to(ROOT)} in series in the extracted core, "
          f"with the coils beside it, at 1 pH/um")
    print()
    rows = [("route", "place", "length (um)", "at 1 x (pH)")]
    for route in placed:
        rows.append((route.name, " ".join(route.place[1:]), f"{route.length_um:.2f}",
                     f"{route.inductance * 1e12:.1f}"))
    print(table(rows))

    print()
    print(f"S-parameters, S11 and S22 worst from 57 to 64 GHz, K and |delta| from 1 to "
          f"150 GHz; the {max(SCALES):g} x rows are the ones judged")
    rows = [("corner", "gain", "scale", "S21 60G", "S11", "S22", "low edge", "high edge",
             "K min", "at (GHz)", "|delta| max", "at (GHz)")]
    for (corner, mode, scale), figures in sorted(results.items()):
        rows.append((corner, mode, f"{scale:g}", f"{figures['s21_60g_db']:.2f}",
                     f"{figures['s11_max_db']:.2f}", f"{figures['s22_max_db']:.2f}",
                     f"{figures['f3db_low_ghz']:.2f}", f"{figures['f3db_high_ghz']:.2f}",
                     f"{figures['k_min']:.3f}", f"{figures['k_min_ghz']:.2f}",
                     f"{figures['delta_max']:.3f}", f"{figures['delta_max_ghz']:.2f}"))
    print(table(rows))

    print()
    print("enable edge at 1 ns, peak-to-peak in mV, hf after a quadratic fit is removed")
    rows = [("corner", "gain", "scale", "node", "early", "early hf", "late", "late hf",
             "step (ps)")]
    for (corner, mode, scale), figures in sorted(results.items()):
        for node in NODES:
            rows.append((corner, mode, f"{scale:g}", node,
                         f"{figures[f'{node}_early_pp_mv']:.4g}",
                         f"{figures[f'{node}_early_hf_mv']:.4g}",
                         f"{figures[f'{node}_late_pp_mv']:.4g}",
                         f"{figures[f'{node}_late_hf_mv']:.4g}",
                         f"{figures['max_step_ps']:.3f}"))
    print(table(rows))

    print()
    print(f"1 A probe to {PROBE_SWEEP[1] / 1e9:g} GHz, Im(Z) = 0 with Re(Z) < 0 (GHz)")
    rows = [("corner", "gain", "scale", *PROBES)]
    for (corner, mode, scale), figures in sorted(results.items()):
        rows.append((corner, mode, f"{scale:g}",
                     *(listed(figures[f"{node}_negative_ghz"]) for node in PROBES)))
    print(table(rows))


def write(path, results, placed):
    fields = ["corner", "mode", "scale", *(f"route_{route.name}_ph" for route in placed),
              *MATCH, *STABILITY, "max_step_ps"]
    fields += [f"{node}_{window}_{kind}_mv" for node in NODES
               for window in ("early", "late") for kind in ("pp", "hf")]
    fields += [f"{node}_negative_ghz" for node in PROBES]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for (corner, mode, scale), figures in sorted(results.items()):
            row = {"corner": corner, "mode": mode, "scale": f"{scale:g}"}
            for route in placed:
                row[f"route_{route.name}_ph"] = f"{route.inductance * scale * 1e12:.4g}"
            for field in fields[3 + len(placed):]:
                value = figures[field]
                row[field] = listed(value) if isinstance(value, list) else f"{value:.6g}"
            writer.writerow(row)


def main():
    started = time.monotonic()
    chosen = arguments()
    spiceinit()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")

    # the extracted core as drawn, checked by the kit, then one copy per scale
    path, _ = netlist(argparse.Namespace(schematic=False, no_routes=True))
    found = lengths(drawn_routes(), chosen.route)
    placed = routes.simulated(found)
    text = path.read_text()
    cores = {scale: with_routes(text, found, scale, str(path.relative_to(ROOT)))
             for scale in SCALES}
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    jobs = {(corner, mode, scale, bench): cores[scale]
            for corner in chosen.corners for mode in chosen.modes for scale in SCALES
            for bench in DECKS}
    outputs, failures = run_all(jobs, run, chosen.workers)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    results = {}
    for (corner, mode, scale, _), figures in outputs.items():
        results.setdefault((corner, mode, scale), {}).update(figures)
    for key, figures in results.items():
        for figure, value in figures.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise BenchError(f"{'_'.join(map(str, key))}: {figure} is {value}")

    report(results, placed)
    csv_path = BUILD / "results.csv"
    write(csv_path, results, placed)
    print()
    print(f"wrote {csv_path.relative_to(ROOT)}")
    print(f"{len(jobs)} ngspice runs, {chosen.workers} side by side, in "
          f"{(time.monotonic() - started) / 60:.1f} min")

    missed = findings(results)
    if missed:
        raise BenchError("\n  ".join(["findings:"] + missed))
    print(f"K at least {K_LIMIT:g} with {max(SCALES):g} times the routes, |delta| below "
          f"{DELTA_LIMIT:g} and the ringing decays in every run "
          f"({', '.join(chosen.corners)}; {' and '.join(chosen.modes)} gain)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"route: {error}", file=sys.stderr)
        sys.exit(1)
