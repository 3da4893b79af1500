#!/usr/bin/env python3
import csv
import math
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import (BenchError, crossing, deck, described, netlist, options, printed,  # noqa: E402
                 rows, run_all, simulate, spiceinit, table)
from vband import noise, sparam  # noqa: E402

BUILD = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "lna.toml"
TIMEOUTS = {"sparam": 300, "noise": 300, "bias": 600}
R_SOURCE = 50.0

SPARAM = ("s21_60g_db", "s11_max_db", "s22_max_db", "f3db_low_ghz", "f3db_high_ghz", "k_min",
          "delta_max")
FIGURES = {
    ("sparam", "high"): SPARAM,
    ("noise", "high"): ("nf_60g_db",),
    ("bias", "high"): ("vce_max_v", "vce_lower_min_v", "idd_ma", "vce_off_max_v", "ratio_q1_q5",
                       "ratio_q3_q6"),
    ("sparam", "low"): SPARAM,
}

# low-gain figures that the high-gain row judges where no low-gain row exists,
# because their budget is the same in both modes
SHARED = ("s11_max_db", "s22_max_db", "k_min", "delta_max")


# process at one end, then HBTs against the passives with the MOS typical
def crossings():
    found = {
        "slow_cold": crossing("wcs", "wcs", "ss", 2.0, -20.0),
        "fast_hot_2v0": crossing("bcs", "bcs", "ff", 2.0, 85.0),
        "fast_cold_2v0": crossing("bcs", "bcs", "ff", 2.0, -20.0),
    }
    for hbt, passives in (("wcs", "bcs"), ("bcs", "wcs")):
        for side, temp in (("cold", -20.0), ("hot", 85.0)):
            for vdd in (2.0, 2.2):
                name = f"hbt_{hbt}_{side}_{vdd:.1f}".replace(".", "v")
                found[name] = crossing(hbt, passives, "tt", vdd, temp)
    return found


CROSSINGS = crossings()


# a row with at = {gain_high = 0} is low gain's and a row without at is high
# gain's; a row run at other parameters is no crossing's
def row_mode(row):
    at = row.get("at", {})
    if set(at) - {"gain_high"}:
        return None
    return "low" if at.get("gain_high", 1) == 0 else "high"


# a row is judged at every crossing unless it names its corners or is a
# stretch. Mismatch rows repeat a fixed row and are left out.
def limits(table_rows):
    found = {run: [] for run in FIGURES}
    for row in table_rows:
        bench, _, figure = row.get("figure", "").partition(".")
        run = (bench, row_mode(row))
        if run not in FIGURES or "samples" in row:
            continue
        if figure not in FIGURES[run]:
            raise BenchError(f"row {row.get('name')}: {bench} prints no {figure}")
        if "min" not in row and "max" not in row:
            raise BenchError(f"row {row['name']}: no min or max")
        judged = "corners" not in row and not row.get("stretch", False)
        found[run].append({"name": row["name"], "figure": figure, "min": row.get("min"),
                           "max": row.get("max"), "judged": judged})
    own = {row["figure"] for row in found[("sparam", "low")]}
    found[("sparam", "low")] += [row for row in found[("sparam", "high")]
                                 if row["figure"] in SHARED and row["figure"] not in own]
    return found


def met(row, value):
    return ((row["min"] is None or value >= row["min"])
            and (row["max"] is None or value <= row["max"]))


def bound(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    text = " ".join(parts)
    return text if row["judged"] else f"({text})"


def run(name, bench, mode, text):
    label = f"{name} {bench} {mode} gain"
    path = BUILD / f"{name}_{bench}_{mode}"
    output = simulate(label, path, text, TIMEOUTS[bench])
    if bench == "noise":
        raw = path / "noise.raw"
        if not raw.is_file():
            raise BenchError(f"{label}: {raw.relative_to(ROOT)} was not written")
        try:
            found = {"nf_60g_db": noise.nf_at_db(raw, CROSSINGS[name]["temp"], R_SOURCE)}
        except (ValueError, KeyError, OSError) as error:
            raise BenchError(f"{label}: {error}")
    elif bench == "sparam":
        raw = path / "sparam.raw"
        if not raw.is_file():
            raise BenchError(f"{label}: {raw.relative_to(ROOT)} was not written")
        try:
            found = sparam.figures(sparam.read_network(raw))
        except (ValueError, KeyError, OSError) as error:
            raise BenchError(f"{label}: {error}")
    else:
        found = printed(output)

    figures = {}
    for figure in FIGURES[(bench, mode)]:
        if figure not in found:
            raise BenchError(f"{label}: no {figure}")
        if not math.isfinite(found[figure]):
            raise BenchError(f"{label}: {figure} is {found[figure]}")
        figures[figure] = found[figure]
    return figures


def corner_cells(values):
    return [values["hbt"][4:], values["res"][4:], values["mos"][4:], f"{values['vdd']:.1f}",
            f"{values['temp']:g}"]


def main():
    chosen = options("sparam, noise and bias at the crossings of the sign-off corners",
                     tuple(CROSSINGS)).parse_args()
    spiceinit()
    netlist_path, extracted = netlist(chosen)
    judge = limits(rows(CONFIG))
    runs = [run for run in FIGURES if run[1] in chosen.modes]
    decks = {(name, bench, mode): deck(ROOT / "benches" / f"{bench}.sp", CROSSINGS[name],
                                       netlist=netlist_path, extracted=extracted, mode=mode)
             for name in chosen.corners for bench, mode in runs}
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    results, failures = run_all(decks, run, chosen.workers)

    # verdicts
    missed = []
    marked = set()
    records = []
    for (name, bench, mode) in decks:
        values = CROSSINGS[name]
        figures = results.get((name, bench, mode))
        for figure in FIGURES[(bench, mode)]:
            value = figures[figure] if figures else None
            applying = ([row for row in judge[(bench, mode)] if row["figure"] == figure]
                        or [None])
            for row in applying:
                if value is None:
                    verdict = "failed"
                elif row is None or not row["judged"]:
                    verdict = "printed"
                elif met(row, value):
                    verdict = "met"
                else:
                    verdict = "missed"
                    marked.add((name, bench, mode, figure))
                    missed.append(f"{name}, {mode} gain: {row['name']} {bench}.{figure} = "
                                  f"{value:.4g} ({bound(row)})")
                records.append({
                    "crossing": name, "bench": bench, "mode": mode, "hbt": values["hbt"],
                    "res": values["res"], "cap": values["cap"], "mos": values["mos"],
                    "vdd_v": f"{values['vdd']:g}", "temp_c": f"{values['temp']:g}",
                    "figure": figure, "value": "" if value is None else f"{value:.6g}",
                    "row": row["name"] if row else "",
                    "min": "" if row is None or row["min"] is None else f"{row['min']:g}",
                    "max": "" if row is None or row["max"] is None else f"{row['max']:g}",
                    "verdict": verdict})

    # tables
    print(f"crossings of the sign-off corners on the {described(netlist_path)} with the "
          f"coils, no mismatch")
    for bench, mode in runs:
        names = FIGURES[(bench, mode)]
        limit_cells = []
        for figure in names:
            applying = [row for row in judge[(bench, mode)] if row["figure"] == figure]
            limit_cells.append(" ".join(bound(row) for row in applying))
        lines = [["crossing", "hbt", "res/cap", "mos", "vcc", "temp", *names],
                 ["limit", "", "", "", "", "", *limit_cells]]
        for name in chosen.corners:
            figures = results.get((name, bench, mode))
            cells = []
            for figure in names:
                if figures is None:
                    cells.append("failed")
                    continue
                mark = " *" if (name, bench, mode, figure) in marked else "  "
                cells.append(f"{figures[figure]:.4g}{mark}")
            lines.append([name, *corner_cells(CROSSINGS[name]), *cells])
        print()
        print(f"{bench}, {mode} gain")
        print(table(lines, heads=2))
    print()
    print("* misses its limit, a bracketed limit holds at tt only or is a stretch and is not judged here, "
          "and no limit is printed where none applies")

    path = BUILD / "results.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)
    print(f"wrote {path.relative_to(ROOT)}")

    if failures or missed:
        lines = []
        if failures:
            lines += ["runs that failed:", *(f"  {failure}" for failure in failures)]
        if missed:
            lines += ["limits missed:", *(f"  {finding}" for finding in missed)]
        raise BenchError("\n".join(lines))
    print(f"every limit is met at {len(chosen.corners)} crossings")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
