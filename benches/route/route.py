#!/usr/bin/env python3
import csv
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import EXTRACTED, ROUTES, BenchError, CORNERS, folder, ngspice, routes, setup  # noqa: E402
from kit import spiceinit  # noqa: E402
from kit import deck as bench_deck  # noqa: E402
from vband import band, rawfile, sparam  # noqa: E402
from vband.ringing import swing  # noqa: E402

BENCHES = ROOT / "benches" / "route"
BUILD = ROOT / "build" / "route"

# the measured loop times these, at 1 pH/um
SCALES = (0.0, 1.0, 1.5)
PH_PER_UM = 1.0
CORNERS = {name: CORNERS[name] for name in ("fast_cold", "tt")}
EDGE_CORNER = "fast_cold"

# cascode-base decoupling caps of the flat extracted core: decoupled node,
# return node and the loop that the drawing measures for them
DECOUPLING = {
    "cd1": ("xs1_casd1", "gnd", "cd1_loop"),
    "cd2": ("xs2_casd2", "gnd", "cd2_loop"),
}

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
    "c1": "v(xcore.xs1_c1)",
    "c3": "v(xcore.xs2_c3)",
    "rfout": "v(rfout)",
}
PROBES = {"c1": ("probe_c1.raw", NODES["c1"]), "c3": ("probe_c3.raw", NODES["c3"])}

# K must keep this margin with 1.5 times the measured loops
K_LIMIT = 1.5
DELTA_LIMIT = 1.0
TIMEOUTS = {"sparam": 300, "enable": 900, "impedance": 300}
WORKERS = 3


def label(scale):
    return f"x{scale:g}".replace(".", "p")


def measured():
    found = routes()
    loops = {}
    for cap, (_, _, loop) in DECOUPLING.items():
        if loop not in found:
            raise BenchError(f"{ROUTES.relative_to(ROOT)} has no route {loop}")
        loops[cap] = found[loop] * PH_PER_UM * 1e-12

    # --loop cd1=26.5 replaces a drawn loop by another length in um, for a
    # loop counted to another ground than the drawing's
    for word in sys.argv[1:]:
        cap, _, length = word.removeprefix("--loop=").partition("=")
        if not word.startswith("--loop=") or cap not in loops:
            raise BenchError(f"cannot read the argument {word!r}, expected --loop=cd1=LENGTH")
        try:
            loops[cap] = float(length) * PH_PER_UM * 1e-12
        except ValueError:
            raise BenchError(f"cannot read the length in {word!r}")
    return loops


# each decoupling cap gets its loop in series on the decoupled side; every
# other line of the extracted netlist is kept as it is
def variant(text, loops, scale):
    lines = []
    found = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        lowered = [word.lower() for word in words]
        if not words or not lowered[0].startswith("x") or "cap_cmim" not in lowered:
            lines.append(line)
            continue
        pins = lowered[1:lowered.index("cap_cmim")]
        for cap, (node, return_node, _) in DECOUPLING.items():
            if sorted(pins) != sorted((node, return_node)):
                continue
            if cap in found:
                raise BenchError(f"extracted core, line {number}: a second cap from {node} to "
                                 f"{return_node}")
            inner = f"{node}_{cap}"
            if inner in text:
                raise BenchError(f"extracted core: the node {inner} exists already")
            parts = re.split(r"(\s+)", line)
            start = 2 if parts[0] == "" else 0
            parts[start + 2 * (1 + pins.index(node))] = inner
            lines.append(f"lroute_{cap} {node} {inner} {loops[cap] * scale:.6g}")
            line = "".join(parts)
            found.add(cap)
        lines.append(line)
    missing = sorted(set(DECOUPLING) - found)
    if missing:
        raise BenchError(f"extracted core: the decoupling caps {missing} were not found")
    return "\n".join(lines) + "\n"


def variants():
    if not EXTRACTED.is_file():
        raise BenchError(f"{EXTRACTED.relative_to(ROOT)} not found, run make extract")
    text = EXTRACTED.read_text()
    loops = measured()
    return loops, {scale: variant(text, loops, scale) for scale in SCALES}


# the s-parameters come from the sign-off's own testbench on the variant core
def run(corner, scale, deck, core):
    name = f"{corner}_{label(scale)}_{deck}"
    path = folder(BUILD / name)
    (path / "lna_core.spice").write_text(core)
    if deck == "sparam":
        text = bench_deck(ROOT / "benches" / "sparam.sp", CORNERS[corner],
                          netlist=path / "lna_core.spice", extracted=True)
        (path / "sparam.sp").write_text(text)
    else:
        shutil.copy(BENCHES / f"{deck}.sp", path / f"{deck}.sp")
        (path / "setup.inc").write_text(setup(CORNERS[corner]))
    ngspice(name, path, f"{deck}.sp", TIMEOUTS[deck])
    return name, path


def check_sweep(name, frequency, sweep):
    low, high, points = sweep
    if (len(frequency) != points or abs(frequency[0] - low) > 1e-6 * low
            or abs(frequency[-1] - high) > 1e-6 * high):
        raise BenchError(f"{name}: the sweep is not {points} points from "
                         f"{low / 1e9:g} to {high / 1e9:g} GHz")


def stability(name, folder):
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


def ringing(name, folder):
    path = folder / "enable.raw"
    if not path.is_file():
        raise BenchError(f"{name}: {path} was not written")
    try:
        plot = rawfile.read(path).plot(vectors=tuple(NODES.values()))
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
    for node, vector in NODES.items():
        values = np.asarray(plot[vector])
        if np.iscomplexobj(values):
            values = values.real
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name}: {vector} is not finite")
        try:
            for window, (start, stop) in (("early", EARLY), ("late", late)):
                peak, high = swing(time, values, start, stop)
                figures[f"{node}_{window}_pp_mv"] = peak * 1e3
                figures[f"{node}_{window}_hf_mv"] = high * 1e3
        except ValueError as error:
            raise BenchError(f"{name}: {vector}: {error}")
    return figures


def crossings(name, path, vector):
    if not path.is_file():
        raise BenchError(f"{name}: {path} was not written")
    try:
        plot = rawfile.read(path).plot(vectors=(vector,))
    except rawfile.RawFileError as error:
        raise BenchError(f"{name}: {error}")
    frequency = np.asarray(plot.scale.real, dtype=float)
    check_sweep(name, frequency, PROBE_SWEEP)
    impedance = np.asarray(plot[vector], dtype=complex)
    if not np.all(np.isfinite(impedance)):
        raise BenchError(f"{name}: {vector} is not finite")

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


def probe(name, folder):
    return {f"{node}_negative_ghz": crossings(name, folder / raw, vector)
            for node, (raw, vector) in PROBES.items()}


def table(rows, widths):
    lines = ["  ".join(f"{cell:<{width}}" if i == 0 else f"{cell:>{width}}"
                       for i, (cell, width) in enumerate(zip(row, widths)))
             for row in rows]
    lines.insert(1, "-" * (sum(widths) + 2 * (len(widths) - 1)))
    return "\n".join(lines)


def listed(values):
    return " ".join(f"{value:.1f}" for value in values) if values else "none"


def main():
    spiceinit()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    loops, cores = variants()
    BUILD.mkdir(parents=True, exist_ok=True)
    csv_path = BUILD / "results.csv"
    if csv_path.exists():
        csv_path.unlink()

    jobs = [(corner, scale, "sparam") for corner in CORNERS for scale in SCALES]
    jobs += [(EDGE_CORNER, scale, deck) for deck in ("enable", "impedance")
             for scale in SCALES]
    readers = {"sparam": stability, "enable": ringing, "impedance": probe}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(corner, scale, deck): pool.submit(run, corner, scale, deck, cores[scale])
                   for corner, scale, deck in jobs}
        failures = []
        results = {}
        for (corner, scale, deck), future in futures.items():
            try:
                name, folder = future.result()
                figures = readers[deck](name, folder)
            except BenchError as error:
                failures.append(str(error))
                continue
            results.setdefault((corner, scale), {}).update(figures)
    if failures:
        raise BenchError("; ".join(failures))

    for key, figures in results.items():
        for figure, value in figures.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise BenchError(f"{key[0]}_{label(key[1])}: {figure} is {value}")

    # findings
    findings = []
    for (corner, scale), figures in results.items():
        run_name = f"{corner}, {scale:g} x the loops"
        if corner == EDGE_CORNER and scale == max(SCALES) and not figures["k_min"] >= K_LIMIT:
            findings.append(f"{run_name}: K falls to {figures['k_min']:.3f} at "
                            f"{figures['k_min_ghz']:.2f} GHz, under {K_LIMIT:g}")
        if not figures["k_min"] > 1:
            findings.append(f"{run_name}: K falls to {figures['k_min']:.3f} at "
                            f"{figures['k_min_ghz']:.2f} GHz")
        if not figures["delta_max"] < DELTA_LIMIT:
            findings.append(f"{run_name}: |delta| reaches {figures['delta_max']:.3f} "
                            f"at {figures['delta_max_ghz']:.2f} GHz")
        if corner != EDGE_CORNER:
            continue
        for node in NODES:
            early = figures[f"{node}_early_hf_mv"]
            late = figures[f"{node}_late_hf_mv"]
            if not (late < RING_LIMIT * 1e3 and late < early):
                findings.append(f"{run_name}: {node} rings {late:.4g} mV peak-to-peak "
                                f"in the last 2 ns, {early:.4g} mV after the edge")

    # tables
    print("measured cascode-base decoupling loops, extracted core with the coils")
    print()
    rows = [("cap", "node", "loop (pH)")]
    for cap, (node, _, _) in DECOUPLING.items():
        rows.append((cap, node, f"{loops[cap] * 1e12:.1f}"))
    print(table(rows, (5, 10, 10)))

    print()
    rows = [("corner", "scale", "K min", "at (GHz)", "|delta| max", "at (GHz)")]
    for (corner, scale), figures in sorted(results.items()):
        rows.append((corner, f"{scale:g}", f"{figures['k_min']:.3f}",
                     f"{figures['k_min_ghz']:.2f}", f"{figures['delta_max']:.3f}",
                     f"{figures['delta_max_ghz']:.2f}"))
    print(table(rows, (10, 6, 9, 9, 12, 9)))

    print()
    print(f"{EDGE_CORNER}, enable edge at 1 ns, peak-to-peak in mV, "
          f"hf after a quadratic fit is removed")
    rows = [("scale", "node", "early", "early hf", "late", "late hf", "step (ps)")]
    for scale in SCALES:
        figures = results[(EDGE_CORNER, scale)]
        for node in NODES:
            rows.append((f"{scale:g}", node,
                         f"{figures[f'{node}_early_pp_mv']:.4g}",
                         f"{figures[f'{node}_early_hf_mv']:.4g}",
                         f"{figures[f'{node}_late_pp_mv']:.4g}",
                         f"{figures[f'{node}_late_hf_mv']:.4g}",
                         f"{figures['max_step_ps']:.3f}"))
    print(table(rows, (6, 6, 10, 10, 10, 10, 10)))

    print()
    print(f"{EDGE_CORNER}, 1 A probe, Im(Z) = 0 with Re(Z) < 0 (GHz)")
    rows = [("scale", "c1", "c3")]
    for scale in SCALES:
        figures = results[(EDGE_CORNER, scale)]
        rows.append((f"{scale:g}", listed(figures["c1_negative_ghz"]),
                     listed(figures["c3_negative_ghz"])))
    print(table(rows, (6, 20, 20)))

    # results file
    fields = ["corner", "scale", "loop_cd1_ph", "loop_cd2_ph", "k_min", "k_min_ghz",
              "delta_max", "delta_max_ghz", "max_step_ps"]
    fields += [f"{node}_{window}_{kind}_mv" for node in NODES
               for window in ("early", "late") for kind in ("pp", "hf")]
    fields += [f"{node}_negative_ghz" for node in PROBES]
    with open(csv_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for (corner, scale), figures in sorted(results.items()):
            row = {"corner": corner, "scale": f"{scale:g}",
                   "loop_cd1_ph": f"{loops['cd1'] * scale * 1e12:.4g}",
                   "loop_cd2_ph": f"{loops['cd2'] * scale * 1e12:.4g}"}
            for field in fields[4:]:
                value = figures.get(field)
                if isinstance(value, list):
                    row[field] = listed(value)
                elif value is not None:
                    row[field] = f"{value:.6g}"
            writer.writerow(row)
    print()
    print(f"wrote {csv_path.relative_to(ROOT)}")

    if findings:
        raise BenchError("\n  ".join(["findings:"] + findings))
    print(f"K at least {K_LIMIT:g} at {EDGE_CORNER} with {max(SCALES):g} times the loops, "
          f"|delta| below {DELTA_LIMIT:g} and the ringing decays in every run")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"route: {error}", file=sys.stderr)
        sys.exit(1)
