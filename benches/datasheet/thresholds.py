#!/usr/bin/env python3
import argparse
import csv
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import (BenchError, CORNERS, deck, described, flat, netlist, run_all,  # noqa: E402
                 simulate, spiceinit, table)
from vband import rawfile  # noqa: E402
from vband.thresholds import (MARGIN, ThresholdError, position, reading,  # noqa: E402
                              thresholds, worst)

BENCH = ROOT / "benches" / "datasheet" / "thresholds.sp"
BUILD = ROOT / "build" / "ports"
NETLISTS = ("schematic", "extracted")
WORKERS = 2
TIMEOUT = 300

SWEEPS = {"gain": ("gain_up.raw", "gain_down.raw"), "en": ("en_up.raw", "en_down.raw")}
OPEN = {"gain": "rgain gainx gain 1k", "en": "ren enx en 1k"}

# GAIN low steers 6 of stage 1's 8 upper emitters into vdump, and EN high
# turns on about 13 mA; a pin that moves less than half of that fails
LEAST_SWING = {"gain": -0.375, "en": 6.0}

DEVICES = ("xq2a", "xq2b", "xqs")

COLUMNS = ("corner", "gain_low_max_v", "gain_high_min_v", "gain_open_v", "gain_open_reads",
           "en_low_max_v", "en_high_min_v", "en_open_v", "en_open_reads", "hysteresis_mv")

OPEN_CONTROL = """.control
op
write {name}_open.raw
.endc
.end
"""

# ngspice falls back to a transient for an operating point that fails, and
# says so only in its log
FALLBACK = re.compile(r"Transient op", re.IGNORECASE)


def probe(name, extracted):
    return flat(name) if extracted else name


def prepared(corner, netlist, extracted, opened=None):
    values = CORNERS[corner]
    if opened is None:
        return deck(BENCH, values, netlist=netlist, extracted=extracted)
    text = deck(BENCH, values, control=OPEN_CONTROL.format(name=opened), netlist=netlist,
                extracted=extracted)
    text, count = re.subn(rf"^{re.escape(OPEN[opened])}$\n", "", text, flags=re.M)
    if count != 1:
        raise BenchError(f"{BENCH.name}: no single line '{OPEN[opened]}' to leave {opened} open")
    return text


def run(corner, job, text):
    label = f"{corner} {job}"
    path = BUILD / corner / job
    simulate(label, path, text, TIMEOUT)
    log = (path / "ngspice.log").read_text()
    if FALLBACK.search(log):
        raise BenchError(f"{label}: an operating point was found by a transient, "
                         f"see {path / 'ngspice.log'}")
    return path


def plot(path, name):
    try:
        return rawfile.read(path / name).plot()
    except (rawfile.RawFileError, OSError) as error:
        raise BenchError(str(error))


def vector(found, name, path):
    if name not in found:
        raise BenchError(f"{path}: no vector {name}")
    return found[name]


# GAIN: share of stage 1's current that Qs steers into vdump; EN: supply current in mA
def state(found, path, extracted, pin):
    if pin == "en":
        return -vector(found, "i(vsup)", path) * 1e3
    currents = [vector(found, f"i({probe(f'@q.xcore.xs1.{device}.qnpn13g2[ic]', extracted)})",
                       path) for device in DEVICES]
    total = sum(currents)
    if not all(total > 0):
        raise BenchError(f"{path}: stage 1 carries no current")
    return currents[2] / total


def corner_result(corner, extracted):
    result = {"corner": corner}
    ends = {}
    spread = 0.0
    sweeps = BUILD / corner / "sweeps"
    for pin, names in SWEEPS.items():
        pairs = []
        for name in names:
            found = plot(sweeps, name)
            pins = vector(found, f"v({pin})", sweeps / name)
            values = state(found, sweeps / name, extracted, pin)
            order = pins.argsort()
            at_low, at_high = float(values[order[0]]), float(values[order[-1]])
            ends.setdefault(pin, (at_low, at_high))
            try:
                pairs.append(thresholds(pins, position(values, at_low, at_high, LEAST_SWING[pin])))
            except ThresholdError as error:
                raise BenchError(f"{corner} {name}: {error}")
        spread = max(spread, *(abs(a - b) for a, b in zip(*pairs)))
        result[f"{pin}_low_max_v"], result[f"{pin}_high_min_v"] = worst(pairs)

        opened = BUILD / corner / f"{pin}_open"
        found = plot(opened, f"{pin}_open.raw")
        values = state(found, opened, extracted, pin)
        try:
            at = position(values, *ends[pin], LEAST_SWING[pin])
            result[f"{pin}_open_reads"] = reading(float(at[0]))
        except ThresholdError as error:
            raise BenchError(f"{corner} {pin} open: {error}")
        result[f"{pin}_open_v"] = float(vector(found, f"v({pin})", opened)[0])
    result["hysteresis_mv"] = spread * 1e3
    return result


def main(argv):
    if len(argv) != 1 or argv[0] not in NETLISTS:
        raise BenchError(f"usage: thresholds.py {'|'.join(NETLISTS)}")
    spiceinit()
    path, extracted = netlist(argparse.Namespace(schematic=argv[0] == "schematic",
                                                 no_routes=False))
    jobs = {}
    for corner in CORNERS:
        jobs[(corner, "sweeps")] = prepared(corner, path, extracted)
        for pin in OPEN:
            jobs[(corner, f"{pin}_open")] = prepared(corner, path, extracted, opened=pin)
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    _, failures = run_all(jobs, run, WORKERS)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {line}" for line in failures))
    records = [corner_result(corner, extracted) for corner in CORNERS]

    table_path = BUILD / "thresholds.csv"
    with open(table_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in record.items()})

    print(f"GAIN and EN swept from 0 V to VCC through 1 kohm on the {described(path)}, "
          f"margin {MARGIN:g} of the swing")
    lines = [list(COLUMNS)]
    for record in records:
        lines.append([f"{record[column]:.3f}" if isinstance(record[column], float)
                      else record[column] for column in COLUMNS])
    print(table(lines))
    print(f"wrote {table_path.relative_to(ROOT)}")

    wrong = [f"{record['corner']}: GAIN open reads {record['gain_open_reads']}"
             for record in records if record["gain_open_reads"] != "high"]
    wrong += [f"{record['corner']}: EN open reads {record['en_open_reads']}"
              for record in records if record["en_open_reads"] != "low"]
    if wrong:
        raise BenchError("floating pins in the wrong state:\n"
                         + "\n".join(f"  {line}" for line in wrong))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"ports: {error}", file=sys.stderr)
        sys.exit(1)
