#!/usr/bin/env python3
import csv
import shutil
import sys
import textwrap
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import COILS, CORNERS, ROUTED, BenchError, coil_run, described, netlist  # noqa: E402
from kit import options, rows  # noqa: E402
from kit import commit, place, run_all, simple, spiceinit, table  # noqa: E402
from vband import coil  # noqa: E402
from vband.tolerance import margin  # noqa: E402

BUILD = ROOT / "build" / "tolerance"
CONFIG = ROOT / "signoff" / "lna.toml"
PAGE = ROOT / "doc" / "coil_tolerance.rst"
BEGIN = ".. the record below is written by make coil-tolerance (benches/tune/tolerance.py)"
END = ".. end of the record"

FACTORS = (0.97, 1.0, 1.03)
WORKERS = 3
TIMEOUT = 300

# the binding rows and the output match, with their heads on the page
RECORDED = {
    "s21_60g": "S21 at 60 GHz (dB)",
    "s11_band": "S11 max (dB)",
    "s22_band": "S22 max (dB)",
    "band_low": "Lower edge (GHz)",
    "band_high": "Upper edge (GHz)",
    "k_min": "K min",
    "delta_max": "\\|Δ\\| max",
    "nf_60g": "NF at 60 GHz (dB)",
}


def limits():
    found = {}
    for row in rows(CONFIG):
        if row.get("name") in RECORDED:
            sense = "min" if "min" in row else "max"
            found[row["name"]] = {"figure": row["figure"].partition(".")[2], "sense": sense,
                                  "limit": float(row[sense])}
    missing = [name for name in RECORDED if name not in found]
    if missing:
        raise BenchError(f"{CONFIG.relative_to(ROOT)} has no row {', '.join(missing)}")
    return found


def label(factor):
    return f"x{factor:.2f}".replace(".", "p")


def run(corner, factor, bench, job):
    return coil_run(f"{corner} {label(factor)} {bench}", BUILD / f"{corner}_{label(factor)}_{bench}",
                    bench, CORNERS[corner], job["coils"][factor], job["netlist"],
                    job["extracted"], timeout=TIMEOUT)




def bound(row):
    return f"{'≥' if row['sense'] == 'min' else '≤'} {row['limit']:g}"


def cells(results, row, corners, factor, marks):
    found = []
    for corner in corners:
        value = results[(corner, factor)][row["figure"]]
        missed = margin(value, row["sense"], row["limit"]) < 0
        found.append(f"{value:.4g}{marks if missed else ''}")
    return found




def record(results, judged, corners, source, netlist_path):
    lines = [["Figure", "Limit", "Coils", *corners]]
    for name, head in RECORDED.items():
        for index, factor in enumerate(FACTORS):
            lines.append([head if index == 0 else "", bound(judged[name]) if index == 0 else "",
                          f"{factor:.2f}", *cells(results, judged[name], corners, factor, " *")])
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    intro = textwrap.fill(f"The record below comes from ``make coil-tolerance`` at commit "
                          f"``{source}`` on {when}, on the {described(netlist_path)} in "
                          f"high gain. A figure marked with an asterisk misses its limit.", 78,
                          break_on_hyphens=False)
    return f"{intro}\n\n{simple(lines)}\n"




def main():
    chosen = options("binding rows and S22 with every coil at 0.97, 1.00 and 1.03 times its "
                     "value", tuple(CORNERS), modes=("high",)).parse_args()
    spiceinit()
    netlist_path, extracted = netlist(chosen)
    judged = limits()
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    text = COILS.read_text()
    files = {}
    for factor in FACTORS:
        files[factor] = BUILD / f"lna_coils_{label(factor)}.spice"
        files[factor].write_text(coil.rescaled(text, factor))
    job = {"coils": files, "netlist": netlist_path, "extracted": extracted}
    jobs = {(corner, factor, bench): job for corner in chosen.corners for factor in FACTORS
            for bench in ("sparam", "noise")}
    found, failures = run_all(jobs, run, WORKERS)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    results = {}
    for (corner, factor, _), figures in found.items():
        results.setdefault((corner, factor), {}).update(figures)

    # table and results file
    print(f"every coil of {COILS.relative_to(ROOT)} scaled with its rs, on the "
          f"{described(netlist_path)}, high gain")
    lines = [["row", "limit", "coils", *chosen.corners]]
    for name in RECORDED:
        for factor in FACTORS:
            lines.append([name, bound(judged[name]), f"{factor:.2f}",
                          *cells(results, judged[name], chosen.corners, factor, " *")])
    print(table(lines))
    print("* misses its limit")
    path = BUILD / "results.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "factor", "row", "figure", "value", "limit", "verdict"])
        for (corner, factor), figures in sorted(results.items()):
            for name, row in judged.items():
                value = figures[row["figure"]]
                verdict = "met" if margin(value, row["sense"], row["limit"]) >= 0 else "missed"
                writer.writerow([corner, f"{factor:.2f}", name, row["figure"], f"{value:.6g}",
                                 bound(row), verdict])
    print(f"wrote {path.relative_to(ROOT)}")

    # the page takes only a whole record of the extracted core with its routes
    text = record(results, judged, chosen.corners, commit(), netlist_path)
    if netlist_path == ROUTED and chosen.corners == list(CORNERS):
        place(PAGE, text, BEGIN, END)
        print(f"wrote the record into {PAGE.relative_to(ROOT)}")
    else:
        (BUILD / "record.rst").write_text(text)
        print(f"wrote {(BUILD / 'record.rst').relative_to(ROOT)}, not the page, because the run "
              f"took {'some corners only' if netlist_path == ROUTED else 'another netlist'}")

    missed = [f"{name} at {corner}, coils x{factor:.2f}: {results[(corner, factor)][row['figure']]:.4g}"
              f" ({bound(row)})" for (corner, factor) in sorted(results)
              for name, row in judged.items()
              if margin(results[(corner, factor)][row["figure"]], row["sense"], row["limit"]) < 0]
    if missed:
        raise BenchError("limits missed:\n  " + "\n  ".join(missed))
    print("every recorded row holds at every corner with the coils at "
          f"{', '.join(f'{factor:.2f}' for factor in FACTORS)} times")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"coil-tolerance: {error}", file=sys.stderr)
        sys.exit(1)
