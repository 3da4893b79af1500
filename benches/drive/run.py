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

from kit import CORNERS, EXTRACTED, BenchError, deck, rows, run_all, simulate, spiceinit  # noqa: E402
from vband import rawfile  # noqa: E402
from vband.function import (F_TONE, FunctionError, available_dbm, source_peak,  # noqa: E402
                            tone_gain_db, tone_phasor)

BENCH = ROOT / "benches" / "drive" / "drive.sp"
BUILD = ROOT / "build" / "drive"
CONFIG = ROOT / "signoff" / "lna.toml"
ROW = "vce_max"

RUN_CORNERS = ("fast_hot", "fast_cold")
COARSE = [-40.0 + 2.0 * index for index in range(16)]
FINE_STEP = 0.5
WORKERS = 2
TIMEOUT = 900

# the last 2 ns of the record, 120 periods
WINDOW_PERIODS = 120
MAX_STEP = 1.0 / 16.0
SAMPLES_PER_PERIOD = 64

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


# every npn13G2 of the extracted core with its collector and emitter nets
def devices():
    if not EXTRACTED.is_file():
        raise BenchError(f"{EXTRACTED.relative_to(ROOT)} not found, run make extract")
    text = EXTRACTED.read_text()
    header = re.search(r"^\.subckt\s+lna_core\s+(.*)$", text, flags=re.M | re.I)
    if not header:
        raise BenchError(f"{EXTRACTED.relative_to(ROOT)}: no .subckt lna_core")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2":
            found[fields[0]] = (fields[1], fields[3])
    if not found:
        raise BenchError(f"{EXTRACTED.relative_to(ROOT)}: no npn13g2 device")
    return header.group(1).split(), found


# a net of the core as the deck sees it: a port becomes the net wired to it
# at the xcore instance, an inner net is probed as xcore.net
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


def prepared(values, pin_dbm):
    text = deck(BENCH, values, netlist=EXTRACTED, extracted=True)
    text, count = re.subn(r"^\.param pin_dbm=\S+$", f".param pin_dbm={pin_dbm:g}", text,
                          flags=re.M)
    if count != 1:
        raise BenchError(f"{BENCH.name}: no single .param pin_dbm line")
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
        raise BenchError(f"{label}: {BENCH.name} saves no v({name})")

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


def run(corner, pin_dbm, pairs):
    label = f"{corner} {pin_dbm:+.1f} dBm"
    path = BUILD / f"{corner}_{pin_dbm:+.1f}dBm"
    simulate(label, path, prepared(CORNERS[corner], pin_dbm), TIMEOUT)
    raw = path / "drive.raw"
    if not raw.is_file():
        raise BenchError(f"{label}: {raw.relative_to(ROOT)} was not written")
    result = measure(label, raw, pairs, pin_dbm)
    worst = max(result["peaks"], key=result["peaks"].get)
    return dict(result, corner=corner, pin=pin_dbm, worst=worst)


def batch(jobs, pairs):
    results, failures = run_all({job: pairs for job in jobs}, run, WORKERS)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    return [results[job] for job in jobs]


# the largest power below the first one that exceeds the limit
def largest(records, bound):
    passed = None
    for record in sorted(records, key=lambda item: item["pin"]):
        if record["peaks"][record["worst"]] > bound:
            return passed, record
        passed = record
    return passed, None


# input power where the gain is 1 dB under that of the lowest power,
# linear in dB between grid powers
def compression(records):
    ordered = sorted(records, key=lambda item: item["pin"])
    target = ordered[0]["gain"] - 1.0
    for below, above in zip(ordered, ordered[1:]):
        if above["gain"] <= target:
            share = (below["gain"] - target) / (below["gain"] - above["gain"])
            return below["pin"] + share * (above["pin"] - below["pin"])
    return None


def main():
    spiceinit()
    bound = limit()
    ports, found = devices()
    pairs = probes(prepared(CORNERS[RUN_CORNERS[0]], COARSE[0]), ports, found)
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    print(f"npn13G2 of the extracted core: {', '.join(sorted(pairs))}")
    records = batch([(corner, pin) for pin in reversed(COARSE) for corner in RUN_CORNERS], pairs)
    for record in records:
        record["grid"] = "coarse"

    # half-dB steps above the last coarse power that passes
    fine = []
    for corner in RUN_CORNERS:
        passed, failed = largest([item for item in records if item["corner"] == corner], bound)
        if passed is None or failed is None:
            continue
        steps = round((failed["pin"] - passed["pin"]) / FINE_STEP)
        fine += [(corner, passed["pin"] + FINE_STEP * step) for step in range(1, steps)]
    for record in batch(fine, pairs):
        record["grid"] = "fine"
        records.append(record)

    # table
    names = sorted(pairs)
    path = BUILD / "results.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "grid", "pin_dbm", "vpk_v", *(f"vce_{name}_v" for name in names),
                         "worst", "vce_worst_v", "drift_mv", "pout_dbm", "gain_db", "verdict"])
        for record in sorted(records, key=lambda item: (item["corner"], item["pin"])):
            worst = record["peaks"][record["worst"]]
            writer.writerow([record["corner"], record["grid"], f"{record['pin']:g}",
                             f"{float(source_peak(record['pin'])):.6g}",
                             *(f"{record['peaks'][name]:.5f}" for name in names),
                             record["worst"], f"{worst:.5f}", f"{record['drift'] * 1e3:.2f}",
                             f"{record['pout']:.3f}", f"{record['gain']:.3f}",
                             "met" if worst <= bound else "exceeded"])

    missing, unsettled = [], []
    for corner in RUN_CORNERS:
        own = sorted((item for item in records if item["corner"] == corner),
                     key=lambda item: item["pin"])
        print()
        print(f"{corner}, {ROW} at most {bound:g} V, peak Vce over the last "
              f"{WINDOW_PERIODS} periods")
        print(f"{'pin dBm':>8} {'pout dBm':>9} {'gain dB':>8}  "
              + " ".join(f"{name:>10}" for name in names) + f"  {'drift mV':>8}  worst")
        for item in own:
            cells = " ".join(f"{item['peaks'][name]:10.4f}" for name in names)
            print(f"{item['pin']:8.1f} {item['pout']:9.2f} {item['gain']:8.2f}  {cells}  "
                  f"{item['drift'] * 1e3:8.2f}  {item['worst']}")
        passed, failed = largest(own, bound)
        if passed is None or failed is None:
            missing.append(corner)
            continue
        unsettled += [f"{corner} {item['pin']:g} dBm ({item['drift'] * 1e3:.1f} mV)"
                      for item in own
                      if item["pin"] <= failed["pin"] and item["drift"] > DRIFT_LIMIT]
        compressed = compression(own)
        print(f"{corner}: largest input {passed['pin']:.1f} dBm, {passed['worst']} at "
              f"{passed['peaks'][passed['worst']]:.4f} V, output {passed['pout']:.2f} dBm, "
              f"gain {passed['gain']:.2f} dB; {failed['pin']:.1f} dBm puts {failed['worst']} "
              f"at {failed['peaks'][failed['worst']]:.4f} V")
        later = [item['pin'] for item in own if item['pin'] > failed['pin']
                 and item['peaks'][item['worst']] <= bound]
        if later:
            print(f"{corner}: peak Vce is within the limit again at "
                  f"{', '.join(f'{pin:g}' for pin in later)} dBm")
        if compressed is None:
            print(f"{corner}: the gain does not drop 1 dB within the grid")
        else:
            print(f"{corner}: gain {own[0]['gain']:.2f} dB at {own[0]['pin']:g} dBm, "
                  f"1 dB lower at {compressed:.1f} dBm input")
    print(f"wrote {path.relative_to(ROOT)}")
    if unsettled:
        raise BenchError(f"peak Vce moves by more than {DRIFT_LIMIT * 1e3:g} mV within the "
                         f"window at {', '.join(unsettled)}, the record has not settled")
    if missing:
        raise BenchError(f"no crossing of {bound:g} V between {COARSE[0]:g} and "
                         f"{COARSE[-1]:g} dBm at {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vce-drive: {error}", file=sys.stderr)
        sys.exit(1)
