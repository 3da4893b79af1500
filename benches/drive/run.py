#!/usr/bin/env python3
import csv
import re
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import (BenchError, CORNERS, deck, described, netlist, options, rows,  # noqa: E402
                 run_all, simulate, spiceinit, table, transistors)
from vband import drive, model, rawfile  # noqa: E402
from vband.function import (F_TONE, FunctionError, available_dbm, source_peak,  # noqa: E402
                            tone_gain_db, tone_phasor)

BENCH = ROOT / "benches" / "drive" / "drive.sp"
BUILD = ROOT / "build" / "drive"
CONFIG = ROOT / "signoff" / "lna.toml"
ROW = "vce_max"

# 2 dB steps from -40 dBm to each mode's first top, extended 6 dB at a time
# up to the ceiling until the first power over the Vce row and the 1 dB drop
# are found, then 0.5 dB steps across both
TOP = {"high": -10.0, "low": 0.0}
BOTTOM = -40.0
CEILING = 16.0
COARSE_STEP = 2.0
EXTEND = 3
FINE_STEP = 0.5
STEP_LEAST = 7.0
TIMEOUT = 900

# the last 2 ns of the record, 120 periods
WINDOW_PERIODS = 120
MAX_STEP = 1.0 / 16.0
SAMPLES_PER_PERIOD = 64

# every npn13G2 of the circuit, by its path in the core; one missing from the
# netlist stops the run, because its Vce would go unseen
DEVICES = ("xs1_xq1", "xs1_xq2a", "xs1_xq2b", "xs1_xqs", "xs1_xqd1", "xs2_xq3", "xs2_xq4",
           "xs2_xqd2", "xbias_xq5", "xbias_xq6", "xgain_xqdg")

# a record whose peak Vce still moves by more than this between the two
# halves of the window has not settled. Only the runs up to the first one
# over the limit decide the result, so only those must settle.
DRIFT_LIMIT = 5e-3


def limit():
    for row in rows(CONFIG):
        if row.get("name") == ROW:
            if "max" not in row:
                raise BenchError(f"row {ROW} has no max")
            return float(row["max"])
    raise BenchError(f"{CONFIG.relative_to(ROOT)} has no row {ROW}")


def coarse(mode):
    count = round((TOP[mode] - BOTTOM) / COARSE_STEP)
    return [BOTTOM + COARSE_STEP * index for index in range(count + 1)]


# a net of the core as the deck sees it: a port becomes the net wired to it
# at the xcore instance, an inner net is probed as xcore.net. The pins are
# read from the netlist that is simulated, so a route logged at a pin leaves
# Vce on the device's own node behind it (xs1_c1_c1_q2b for Q2b's emitter).
def probes(text, ports, found):
    instance = re.search(r"^xcore\s+(.*?)\s+lna_core\s*$", text, flags=re.M | re.I)
    if not instance:
        raise BenchError(f"{BENCH.name}: no xcore instance of lna_core")
    wired = instance.group(1).split()
    if len(wired) != len(ports):
        raise BenchError(f"{BENCH.name}: xcore wires {len(wired)} nets to {len(ports)} ports")
    outside = dict(zip(ports, wired))

    def net(name):
        name = outside.get(name, f"xcore.{name}")
        return None if name == "0" else name.lower()

    return {device: (net(collector), net(emitter))
            for device, (collector, emitter) in found.items()}


# the deck with its power, and a .save of every collector and emitter
def prepared(job, pin_dbm):
    text = deck(BENCH, CORNERS[job["corner"]], netlist=job["netlist"],
                extracted=job["extracted"], mode=job["mode"])
    text, count = re.subn(r"^\.param pin_dbm=\S+$", f".param pin_dbm={pin_dbm:g}", text,
                          flags=re.M)
    if count != 1:
        raise BenchError(f"{BENCH.name}: no single .param pin_dbm line")
    nets = sorted({net for pair in job["pairs"].values() for net in pair if net})
    text, count = re.subn(r"^\.save v\(src\) v\(out\)$",
                          lambda match: match.group(0) + "\n.save "
                          + " ".join(f"v({net})" for net in nets), text, flags=re.M)
    if count != 1:
        raise BenchError(f"{BENCH.name}: no single .save v(src) v(out) line")
    return text


def peak(t, values, start):
    spline = CubicSpline(t, values)
    grid = np.arange(start, t[-1], 1.0 / F_TONE / SAMPLES_PER_PERIOD)
    return float(np.max(spline(grid)))


def measure(label, raw, pairs, pin_dbm):
    try:
        plot = rawfile.read(raw).plot(vectors=("time",))
    except (rawfile.RawFileError, OSError) as error:
        raise BenchError(f"{label}: {error}")

    def vector(name):
        for key in (f"v({name})", name):
            if key in plot:
                return plot[key]
        raise BenchError(f"{label}: the run saved no v({name})")

    t = plot["time"]
    keep = np.append(np.diff(t) > 0, True)
    t = t[keep]
    period = 1.0 / F_TONE
    start = t[-1] - WINDOW_PERIODS * period
    middle = t[-1] - WINDOW_PERIODS * period / 2
    if start < t[0]:
        raise BenchError(f"{label}: record is shorter than {WINDOW_PERIODS} periods")

    try:
        source = tone_phasor(t, np.asarray(vector("src"))[keep], periods=WINDOW_PERIODS,
                             max_step=MAX_STEP, what="v(src)")
        gain = tone_gain_db(t, np.asarray(vector("src"))[keep], np.asarray(vector("out"))[keep],
                            periods=WINDOW_PERIODS, max_step=MAX_STEP)
    except FunctionError as error:
        raise BenchError(f"{label}: {error}")
    available = float(available_dbm(abs(source)))
    if abs(available - pin_dbm) > 0.01:
        raise BenchError(f"{label}: the source gives {available:.3f} dBm, not {pin_dbm:g}")

    peaks = {}
    drift = 0.0
    for device, (collector, emitter) in pairs.items():
        vce = np.asarray(vector(collector))[keep]
        if emitter is not None:
            vce = vce - np.asarray(vector(emitter))[keep]
        if not np.all(np.isfinite(vce)):
            raise BenchError(f"{label}: Vce of {device} is not finite")
        early = peak(t[t <= middle], vce[t <= middle], start)
        late = peak(t, vce, middle)
        peaks[device] = max(early, late)
        drift = max(drift, abs(late - early))
    return {"peaks": peaks, "drift": drift, "gain": gain, "pout": pin_dbm + gain}


def run(corner, mode, pin_dbm, job):
    label = f"{corner} {mode} gain {pin_dbm:+.1f} dBm"
    path = BUILD / f"{corner}_{mode}_{pin_dbm:+.1f}dBm"
    simulate(label, path, prepared(job, pin_dbm), TIMEOUT)
    raw = path / "drive.raw"
    if not raw.is_file():
        raise BenchError(f"{label}: {raw.relative_to(ROOT)} was not written")
    result = measure(label, raw, job["pairs"], pin_dbm)
    worst = max(result["peaks"], key=result["peaks"].get)
    return dict(result, corner=corner, mode=mode, pin=pin_dbm, worst=worst)


def batch(keys, jobs, workers):
    results, failures = run_all({key: jobs[key[:2]] for key in keys}, run, workers)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    return [results[key] for key in keys]


def track(records, corner, mode):
    return sorted((item for item in records if item["corner"] == corner and item["mode"] == mode),
                  key=lambda item: item["pin"])


def worst_peak(record):
    return record["peaks"][record["worst"]]


# 0.5 dB steps across the first power over the bound and across the 1 dB drop
def refinement(own, bound):
    pins = [item["pin"] for item in own]
    wanted = []
    passed, failed = drive.largest(pins, [worst_peak(item) for item in own], bound)
    if passed is not None and failed is not None:
        wanted += drive.between(passed, failed, FINE_STEP)
    bracket = drive.compression_bracket(pins, [item["gain"] for item in own])
    if bracket is not None:
        wanted += drive.between(*bracket, FINE_STEP)
    return sorted(set(wanted) - set(pins))


def summary(own, bound):
    pins = [item["pin"] for item in own]
    passed, failed = drive.largest(pins, [worst_peak(item) for item in own], bound)
    try:
        p1db = model.p1db_in(pins, [item["gain"] for item in own])
    except model.FitError as error:
        p1db, why = None, str(error)
    else:
        why = ""
    by_pin = {item["pin"]: item for item in own}
    return {"passed": by_pin.get(passed), "failed": by_pin.get(failed), "p1db": p1db,
            "p1db_why": why}


def write(path, records, names):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "mode", "pin_dbm", "vpk_v",
                         *(f"vce_{name}_v" for name in names), "worst", "vce_worst_v",
                         "drift_mv", "pout_dbm", "gain_db", "verdict"])
        for record in sorted(records, key=lambda item: (item["corner"], item["mode"], item["pin"])):
            writer.writerow([record["corner"], record["mode"], f"{record['pin']:g}",
                             f"{float(source_peak(record['pin'])):.6g}",
                             *(f"{record['peaks'][name]:.5f}" for name in names),
                             record["worst"], f"{worst_peak(record):.5f}",
                             f"{record['drift'] * 1e3:.2f}", f"{record['pout']:.3f}",
                             f"{record['gain']:.3f}", record["verdict"]])


def main():
    chosen = options("largest 60 GHz input with every npn13G2 at or under the Vce row, "
                     "and the 1 dB point, in each gain mode", tuple(CORNERS)).parse_args()
    spiceinit()
    bound = limit()
    netlist_path, extracted = netlist(chosen)
    ports, found = transistors(netlist_path.read_text(), name=str(netlist_path.relative_to(ROOT)))
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise BenchError(f"{netlist_path.relative_to(ROOT)} has no npn13G2 {', '.join(missing)}")
    pairs = probes(deck(BENCH, CORNERS["tt"], netlist=netlist_path, extracted=extracted),
                   ports, found)
    jobs = {(corner, mode): {"corner": corner, "mode": mode, "netlist": netlist_path,
                             "extracted": extracted, "pairs": pairs}
            for corner in chosen.corners for mode in chosen.modes}
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    names = sorted(pairs)
    print(f"npn13G2 of the {described(netlist_path)}, Vce between these nets:")
    print(table([["device", "collector", "emitter"],
                 *([name, pairs[name][0], pairs[name][1] or "0"] for name in names)]))
    records = batch([(corner, mode, pin) for mode in chosen.modes for pin in reversed(coarse(mode))
                     for corner in chosen.corners], jobs, chosen.workers)
    while True:
        more = []
        for corner, mode in jobs:
            own = track(records, corner, mode)
            more += [(corner, mode, pin) for pin in drive.extension(
                [item["pin"] for item in own], [worst_peak(item) for item in own],
                [item["gain"] for item in own], bound, COARSE_STEP, EXTEND, CEILING)]
        if not more:
            break
        records += batch(more, jobs, chosen.workers)
    fine = [(corner, mode, pin) for corner, mode in jobs
            for pin in refinement(track(records, corner, mode), bound)]
    records += batch(fine, jobs, chosen.workers)
    for record in records:
        record["verdict"] = "met" if worst_peak(record) <= bound else "exceeded"

    # tables
    problems = []
    results = {}
    for corner, mode in jobs:
        own = track(records, corner, mode)
        print()
        print(f"{corner}, {mode} gain, {ROW} at most {bound:g} V, peak Vce over the last "
              f"{WINDOW_PERIODS} periods")
        lines = [["pin dBm", "pout dBm", "gain dB", *names, "drift mV", "worst"]]
        for item in own:
            lines.append([f"{item['pin']:.1f}", f"{item['pout']:.2f}", f"{item['gain']:.2f}",
                          *(f"{item['peaks'][name]:.4f}" for name in names),
                          f"{item['drift'] * 1e3:.2f}", item["worst"]])
        print(table(lines))
        result = results[(corner, mode)] = summary(own, bound)
        passed, failed = result["passed"], result["failed"]
        if failed is None:
            problems.append(f"{corner} {mode} gain: no power up to {own[-1]['pin']:g} dBm takes "
                            f"any npn13G2 over {bound:g} V")
        elif passed is None:
            problems.append(f"{corner} {mode} gain: {failed['worst']} is over {bound:g} V "
                            f"at {failed['pin']:g} dBm already")
        else:
            print(f"{corner}, {mode} gain: largest input {passed['pin']:.1f} dBm, "
                  f"{passed['worst']} at {worst_peak(passed):.4f} V; {failed['pin']:.1f} dBm "
                  f"puts {failed['worst']} at {worst_peak(failed):.4f} V")
            problems += [f"{corner} {mode} gain {item['pin']:g} dBm has not settled "
                         f"({item['drift'] * 1e3:.1f} mV)" for item in own
                         if item["pin"] <= failed["pin"] and item["drift"] > DRIFT_LIMIT]
            later = [item["pin"] for item in own
                     if item["pin"] > failed["pin"] and worst_peak(item) <= bound]
            if later:
                print(f"{corner}, {mode} gain: peak Vce is within the limit again at "
                      f"{', '.join(f'{pin:g}' for pin in later)} dBm")
        if result["p1db"] is None:
            problems.append(f"{corner} {mode} gain: no 1 dB point ({result['p1db_why']})")
        else:
            print(f"{corner}, {mode} gain: gain {own[0]['gain']:.2f} dB at {own[0]['pin']:g} dBm, "
                  f"1 dB lower at {result['p1db']:.2f} dBm input")

    print()
    lines = [["corner", *(f"{mode} P1dB" for mode in chosen.modes),
              *(f"{mode} largest" for mode in chosen.modes), "step", "verdict"]]
    for corner in chosen.corners:
        own = [results[(corner, mode)] for mode in chosen.modes]
        cells = [corner, *(f"{item['p1db']:.2f}" if item["p1db"] is not None else "none"
                           for item in own),
                 *(f"{item['passed']['pin']:.1f}" if item["passed"] and item["failed"] else "none"
                   for item in own)]
        points = {mode: results[(corner, mode)]["p1db"] for mode in chosen.modes}
        if len(points) == 2 and None not in points.values():
            difference, held = drive.step_verdict(points["high"], points["low"], STEP_LEAST)
            cells += [f"{difference:.2f}", "pass" if held else "miss"]
            if not held:
                problems.append(f"{corner}: the low-gain 1 dB point is {difference:.2f} dB above "
                                f"the high-gain one, under {STEP_LEAST:g} dB")
        else:
            cells += ["", ""]
        lines.append(cells)
    print(f"input 1 dB point and largest input within {bound:g} V (dBm), low-gain 1 dB point "
          f"at least {STEP_LEAST:g} dB above high gain")
    print(table(lines))

    path = BUILD / "results.csv"
    write(path, records, names)
    print(f"wrote {path.relative_to(ROOT)}")
    if problems:
        raise BenchError("\n  ".join(["findings:", *problems]))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vce-drive: {error}", file=sys.stderr)
        sys.exit(1)
