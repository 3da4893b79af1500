#!/usr/bin/env python3
import csv
import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import ROUTES, BenchError, CORNERS, decoupled, flat, folder, ngspice  # noqa: E402
from kit import netlist, options, routes, run_all, spiceinit  # noqa: E402
from kit import deck as bench_deck  # noqa: E402
from vband import band, rawfile, sparam  # noqa: E402
from vband.ringing import swing  # noqa: E402

BENCHES = ROOT / "benches" / "route"
BUILD = ROOT / "build" / "route"

# the measured loop times these, at 1 pH/um
SCALES = (0.0, 1.0, 1.5)
PH_PER_UM = 1.0
RUN_CORNERS = ("fast_cold", "fast_hot")

# decoupling caps to ground: decoupled node in the extracted core and in the
# schematic's leaf, and the loop that the drawing measures for it
DECOUPLING = {
    "cd1": ("xs1_casd1", "casd1", "cd1_loop"),
    "cd2": ("xs2_casd2", "casd2", "cd2_loop"),
    "casb_hg": ("casbd_hg", "casbd_hg", "casb_hg_loop"),
    "casb_lg": ("casbd_lg", "casbd_lg", "casb_lg_loop"),
    "vdump": ("xs1_vdump", "vdump", "vdump_loop"),
}
RETURN = "gnd"

# .sp sweep of sparam.sp and ac sweep of impedance.sp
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
PROBES = {"c1": "probe_c1.raw", "c3": "probe_c3.raw"}

# K must keep this margin with 1.5 times the measured loops
K_LIMIT = 1.5
DELTA_LIMIT = 1.0
DECKS = ("sparam", "enable", "impedance")
TIMEOUTS = {"sparam": 300, "enable": 900, "impedance": 300}


def label(scale):
    return f"x{scale:g}".replace(".", "p")


def arguments():
    parser = options("K, ringing and probe impedance with the decoupling loops added",
                     tuple(CORNERS), default=RUN_CORNERS)
    parser.add_argument("--loop", action="append", default=[], metavar="NAME=LENGTH",
                        help=f"loop length in um in place of the drawn one, NAME one of "
                             f"{', '.join(DECOUPLING)}")
    return parser.parse_args()


# --loop cd1=26.5 replaces a drawn loop by another length in um, for a loop
# counted to another ground than the drawing's; the rest come from the layout
def measured(given):
    lengths = {}
    for word in given:
        cap, _, length = word.partition("=")
        if cap not in DECOUPLING:
            raise BenchError(f"cannot read --loop {word!r}, expected NAME=LENGTH with NAME "
                             f"one of {', '.join(DECOUPLING)}")
        try:
            lengths[cap] = float(length)
        except ValueError:
            raise BenchError(f"cannot read the length in --loop {word!r}")
        if not (math.isfinite(lengths[cap]) and lengths[cap] >= 0):
            raise BenchError(f"--loop {word!r} is not a length")
    if len(lengths) < len(DECOUPLING):
        found = routes()
        for cap, (_, _, loop) in DECOUPLING.items():
            if cap in lengths:
                continue
            if loop not in found:
                raise BenchError(f"{ROUTES.relative_to(ROOT)} has no route {loop}")
            lengths[cap] = found[loop]
    return {cap: lengths[cap] * PH_PER_UM * 1e-12 for cap in DECOUPLING}


def decoupled_nodes(extracted):
    return {cap: (nodes[0] if extracted else nodes[1], RETURN)
            for cap, nodes in DECOUPLING.items()}


def variants(path, extracted, loops):
    caps = decoupled_nodes(extracted)
    text = path.read_text()
    name = str(path.relative_to(ROOT))
    return {scale: decoupled(text, caps, {cap: value * scale for cap, value in loops.items()},
                             name)
            for scale in SCALES}


def run(corner, mode, scale, bench, job):
    name = f"{corner}_{mode}_{label(scale)}_{bench}"
    path = folder(BUILD / name)
    (path / "lna_core.spice").write_text(job["core"])
    text = bench_deck(ROOT / "benches" / "sparam.sp" if bench == "sparam" else
                      BENCHES / f"{bench}.sp", CORNERS[corner],
                      netlist=path / "lna_core.spice", extracted=job["extracted"], mode=mode)
    (path / "deck.sp").write_text(text)
    ngspice(name, path, "deck.sp", TIMEOUTS[bench])
    readers = {"sparam": stability, "enable": ringing, "impedance": probe}
    return readers[bench](name, path, job["extracted"])


def check_sweep(name, frequency, sweep):
    low, high, points = sweep
    if (len(frequency) != points or abs(frequency[0] - low) > 1e-6 * low
            or abs(frequency[-1] - high) > 1e-6 * high):
        raise BenchError(f"{name}: the sweep is not {points} points from "
                         f"{low / 1e9:g} to {high / 1e9:g} GHz")


def stability(name, folder, extracted):
    path = folder / "sparam.raw"
    if not path.is_file():
        raise BenchError(f"{name}: {path} was not written")
    try:
        network = sparam.read_network(path)
        check_sweep(name, network.f, SPARAM_SWEEP)
        k_min = sparam.k_min(network)
        delta_max = sparam.delta_max(network)
        k_at = band.worst(network.f, np.asarray(network.stability, dtype=float),
                          *sparam.STABILITY_BAND, kind="min").at
        delta_at = band.worst(network.f, sparam.delta(network),
                              *sparam.STABILITY_BAND, kind="max").at
    except (ValueError, KeyError) as error:
        raise BenchError(f"{name}: {error}")
    return {"k_min": k_min, "k_min_ghz": k_at / 1e9,
            "delta_max": delta_max, "delta_max_ghz": delta_at / 1e9}


def vector(node, extracted):
    return flat(NODES[node]) if extracted else NODES[node]


def ringing(name, folder, extracted):
    path = folder / "enable.raw"
    if not path.is_file():
        raise BenchError(f"{name}: {path} was not written")
    vectors = {node: vector(node, extracted) for node in NODES}
    try:
        plot = rawfile.read(path).plot(vectors=tuple(vectors.values()))
    except rawfile.RawFileError as error:
        raise BenchError(f"{name}: {error}")
    time = np.asarray(plot.scale.real, dtype=float)
    if abs(time[-1] - STOP) > 1e-3 * WINDOW:
        raise BenchError(f"{name}: the transient stops at {time[-1] * 1e9:g} ns, "
                         f"not {STOP * 1e9:g} ns")
    late = (STOP - WINDOW, STOP)
    observed = time >= EARLY[0]
    step = float(np.max(np.diff(time[observed])))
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
                peak, high = swing(time, values, start, stop)
                figures[f"{node}_{window}_pp_mv"] = peak * 1e3
                figures[f"{node}_{window}_hf_mv"] = high * 1e3
        except ValueError as error:
            raise BenchError(f"{name}: {name_in_plot}: {error}")
    return figures


def crossings(name, path, name_in_plot):
    if not path.is_file():
        raise BenchError(f"{name}: {path} was not written")
    try:
        plot = rawfile.read(path).plot(vectors=(name_in_plot,))
    except rawfile.RawFileError as error:
        raise BenchError(f"{name}: {error}")
    frequency = np.asarray(plot.scale.real, dtype=float)
    check_sweep(name, frequency, PROBE_SWEEP)
    impedance = np.asarray(plot[name_in_plot], dtype=complex)
    if not np.all(np.isfinite(impedance)):
        raise BenchError(f"{name}: {name_in_plot} is not finite")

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


def probe(name, folder, extracted):
    return {f"{node}_negative_ghz": crossings(name, folder / raw, vector(node, extracted))
            for node, raw in PROBES.items()}


def table(rows, widths):
    lines = ["  ".join(f"{cell:<{width}}" if i == 0 else f"{cell:>{width}}"
                       for i, (cell, width) in enumerate(zip(row, widths)))
             for row in rows]
    lines.insert(1, "-" * (sum(widths) + 2 * (len(widths) - 1)))
    return "\n".join(lines)


def listed(values):
    return " ".join(f"{value:.1f}" for value in values) if values else "none"


def findings(results):
    found = []
    for (corner, mode, scale), figures in sorted(results.items()):
        run_name = f"{corner}, {mode} gain, {scale:g} x the loops"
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


def report(results, loops, netlist_path, extracted):
    print(f"decoupling loops added to {netlist_path.relative_to(ROOT)} with the coils")
    print()
    rows = [("cap", "node", "loop (pH)")]
    for cap, (node, _) in decoupled_nodes(extracted).items():
        rows.append((cap, node, f"{loops[cap] * 1e12:.1f}"))
    print(table(rows, (8, 10, 10)))

    print()
    rows = [("corner", "gain", "scale", "K min", "at (GHz)", "|delta| max", "at (GHz)")]
    for (corner, mode, scale), figures in sorted(results.items()):
        rows.append((corner, mode, f"{scale:g}", f"{figures['k_min']:.3f}",
                     f"{figures['k_min_ghz']:.2f}", f"{figures['delta_max']:.3f}",
                     f"{figures['delta_max_ghz']:.2f}"))
    print(table(rows, (10, 5, 6, 9, 9, 12, 9)))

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
    print(table(rows, (10, 5, 6, 6, 10, 10, 10, 10, 10)))

    print()
    print("1 A probe, Im(Z) = 0 with Re(Z) < 0 (GHz)")
    rows = [("corner", "gain", "scale", *PROBES)]
    for (corner, mode, scale), figures in sorted(results.items()):
        rows.append((corner, mode, f"{scale:g}",
                     *(listed(figures[f"{node}_negative_ghz"]) for node in PROBES)))
    print(table(rows, (10, 5, 6, *(20 for _ in PROBES))))


def write(path, results, loops):
    fields = ["corner", "mode", "scale", *(f"loop_{cap}_ph" for cap in DECOUPLING),
              "k_min", "k_min_ghz", "delta_max", "delta_max_ghz", "max_step_ps"]
    fields += [f"{node}_{window}_{kind}_mv" for node in NODES
               for window in ("early", "late") for kind in ("pp", "hf")]
    fields += [f"{node}_negative_ghz" for node in PROBES]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for (corner, mode, scale), figures in sorted(results.items()):
            row = {"corner": corner, "mode": mode, "scale": f"{scale:g}"}
            for cap in DECOUPLING:
                row[f"loop_{cap}_ph"] = f"{loops[cap] * scale * 1e12:.4g}"
            for field in fields[3 + len(DECOUPLING):]:
                value = figures[field]
                row[field] = listed(value) if isinstance(value, list) else f"{value:.6g}"
            writer.writerow(row)


def main():
    chosen = arguments()
    spiceinit()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    netlist_path, extracted = netlist(chosen)
    loops = measured(chosen.loop)
    cores = variants(netlist_path, extracted, loops)
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    jobs = {(corner, mode, scale, bench): {"core": cores[scale], "extracted": extracted}
            for corner in chosen.corners for mode in chosen.modes for scale in SCALES
            for bench in DECKS}
    found, failures = run_all(jobs, run, chosen.workers)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    results = {}
    for (corner, mode, scale, _), figures in found.items():
        results.setdefault((corner, mode, scale), {}).update(figures)
    for key, figures in results.items():
        for figure, value in figures.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise BenchError(f"{'_'.join(map(str, key))}: {figure} is {value}")

    report(results, loops, netlist_path, extracted)
    path = BUILD / "results.csv"
    write(path, results, loops)
    print()
    print(f"wrote {path.relative_to(ROOT)}")

    missed = findings(results)
    if missed:
        raise BenchError("\n  ".join(["findings:"] + missed))
    print(f"K at least {K_LIMIT:g} with {max(SCALES):g} times the loops, |delta| below "
          f"{DELTA_LIMIT:g} and the ringing decays in every run "
          f"({', '.join(chosen.corners)}; {' and '.join(chosen.modes)} gain)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"route: {error}", file=sys.stderr)
        sys.exit(1)
