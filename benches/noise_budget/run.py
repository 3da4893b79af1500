#!/usr/bin/env python3
import csv
import sys
import textwrap
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import CORNERS, GAINS, BenchError, deck, netlist, options, run_all  # noqa: E402
from kit import commit, place, simple, simulate, small_signal, spiceinit, table  # noqa: E402
from vband import budget, noise  # noqa: E402

BUILD = ROOT / "build" / "noise_budget"
BENCH = ROOT / "benches" / "noise.sp"
PAGE = ROOT / "doc" / "noise_budget.rst"
BEGIN = ".. the record below is written by make noise-budget (benches/noise_budget/run.py)"
END = ".. end of the record"

FREQUENCY = 60e9
R_SOURCE = 50.0
NF_LIMIT = 0.05
MOST_WORKERS = 4
TIMEOUT = 300

# members with more instances are counted on the page
LONGEST = 6

# one frequency with a summary count of 1 puts every device's output noise
# into noise1, which print all lists between the two markers
CONTROL = f""".control
noise v(rfout) vin lin 1 {FREQUENCY:g} {FREQUENCY:g} 1
setplot noise1
echo budget begin
print all
echo budget end
.endc
.end
"""


def run(corner, mode, kind, job):
    label = f"{corner} {mode} gain {kind}"
    path = BUILD / f"{corner}_{mode}_{kind}"
    temp = CORNERS[corner]["temp"]
    if kind == "bench":
        simulate(label, path, job["bench"][(corner, mode)], TIMEOUT)
        return small_signal(label, path, "noise", temp)

    output = simulate(label, path, job["budget"][(corner, mode)], TIMEOUT)
    try:
        values = budget.printed(output, "budget begin", "budget end")
        powers, total = budget.sources(values)
        shares, members, parts = budget.shares(powers, total, job["core"].place)
        inputs = [value for name, value in values if name == "inoise_spectrum"]
        if len(inputs) != 1:
            raise budget.BudgetError("no single inoise_spectrum")
        nf_db = float(noise.noise_figure_db([inputs[0]], temp, R_SOURCE)[0])
    except (budget.BudgetError, noise.NoiseError) as error:
        raise BenchError(f"{label}: {error}")
    return {"shares": shares, "members": members, "parts": parts, "total": total, "nf_db": nf_db,
            "sources": len(powers)}




def percent(value):
    return f"{100 * value:.1f}"




def share_lines(results, corners, mode, head):
    lines = [[head, *corners]]
    for group in budget.GROUPS:
        lines.append([group, *(percent(results[(corner, mode)]["shares"][group])
                               for corner in corners)])
    lines.append(["NF (dB), this run", *(f"{results[(corner, mode)]['nf_db']:.2f}"
                                         for corner in corners)])
    lines.append(["NF (dB), noise bench", *(f"{results[(corner, mode)]['bench_nf_db']:.2f}"
                                            for corner in corners)])
    return lines


def record(results, corners, modes, source, netlist_path, seconds):
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    intro = textwrap.fill(
        f"The record below comes from ``make noise-budget`` at commit ``{source}`` on {when}, "
        f"on ``{netlist_path.relative_to(ROOT)}``, the extracted core with every route that "
        f"the layout logs with a place in series. The {len(results)} budget runs and as many "
        f"runs of the noise testbench took {seconds:.0f} s. Shares are in percent of the "
        f"output noise power at 60 GHz, and the noise figures are referred to 290 K.",
        78, break_on_hyphens=False)
    parts = [intro]
    for mode in modes:
        parts.append(f"{mode.capitalize()} gain:\n\n"
                     f"{simple(share_lines(results, corners, mode, 'Group (%)'))}")

    ranked = [["Corner", *(f"{mode} gain" for mode in modes)]]
    for corner in corners:
        ranked.append([corner, *(", ".join(f"{group} {percent(share)}" for group, share
                                           in budget.largest(results[(corner, mode)]["shares"]))
                                 for mode in modes)])
    parts.append(f"The three largest groups of every run (%):\n\n{simple(ranked)}")

    # a row with an empty first cell continues the row above it
    members = next(iter(results.values()))["members"]
    lines = [["Group", "Members"]]
    for group in budget.GROUPS:
        for index, piece in enumerate(textwrap.wrap(budget.listed(members[group], LONGEST), 60,
                                                    break_on_hyphens=False)):
            lines.append([group if index == 0 else "", piece])
    parts.append(f"The members of each group in this netlist:\n\n{simple(lines)}")
    return "\n\n".join(parts) + "\n"




def main():
    parser = options("output noise at 60 GHz by source group, as a share of the total",
                     tuple(CORNERS))
    chosen = parser.parse_args()
    if chosen.workers > MOST_WORKERS:
        parser.error(f"--workers takes at most {MOST_WORKERS}")
    started = time.monotonic()
    spiceinit()
    netlist_path, extracted = netlist(chosen)
    try:
        core = budget.Core(netlist_path.read_text())
    except budget.BudgetError as error:
        raise BenchError(f"{netlist_path.relative_to(ROOT)}: {error}")

    job = {"core": core, "budget": {}, "bench": {}}
    for corner in chosen.corners:
        for mode in chosen.modes:
            values = CORNERS[corner]
            job["budget"][(corner, mode)] = deck(BENCH, values, CONTROL, netlist_path,
                                                 extracted, mode)
            job["bench"][(corner, mode)] = deck(BENCH, values, None, netlist_path,
                                                extracted, mode)
    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = {(corner, mode, kind): job for corner in chosen.corners for mode in chosen.modes
            for kind in ("budget", "bench")}
    found, failures = run_all(jobs, run, chosen.workers)
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    results = {}
    for corner in chosen.corners:
        for mode in chosen.modes:
            results[(corner, mode)] = dict(found[(corner, mode, "budget")],
                                           bench_nf_db=found[(corner, mode, "bench")]["nf_60g_db"])
    first = next(iter(results.values()))["members"]
    differing = [f"{corner} {mode}" for (corner, mode), result in results.items()
                 if result["members"] != first]
    if differing:
        raise BenchError(f"the noise sources differ between runs: {', '.join(differing)}")
    seconds = time.monotonic() - started

    # table and results file
    print(f"{netlist_path.relative_to(ROOT)}, output noise at {FREQUENCY / 1e9:g} GHz in "
          f"percent of the total")
    heads = [f"{corner} {mode[0]}" for corner in chosen.corners for mode in chosen.modes]
    keys = [(corner, mode) for corner in chosen.corners for mode in chosen.modes]
    lines = [["group", *heads]]
    for group in budget.GROUPS:
        lines.append([group, *(percent(results[key]["shares"][group]) for key in keys)])
    lines.append(["sum", *(percent(sum(results[key]["shares"].values())) for key in keys)])
    lines.append(["nf_db budget", *(f"{results[key]['nf_db']:.3f}" for key in keys)])
    lines.append(["nf_db bench", *(f"{results[key]['bench_nf_db']:.3f}" for key in keys)])
    print(table(lines))
    print()
    print("members")
    for group in budget.GROUPS:
        print(f"  {group}: {budget.listed(first[group])}")

    path = BUILD / "results.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "mode", "row", "value", "unit"])
        for (corner, mode), result in results.items():
            for group in budget.GROUPS:
                writer.writerow([corner, mode, group, f"{result['shares'][group]:.6g}", "share"])
            for (group, member), share in sorted(result["parts"].items()):
                if member != group:
                    writer.writerow([corner, mode, f"{group}: {member}", f"{share:.6g}",
                                     "share"])
            writer.writerow([corner, mode, "output noise", f"{result['total']:.6g}", "V^2/Hz"])
            writer.writerow([corner, mode, "nf budget run", f"{result['nf_db']:.6g}", "dB"])
            writer.writerow([corner, mode, "nf noise bench", f"{result['bench_nf_db']:.6g}", "dB"])
    print(f"wrote {path.relative_to(ROOT)}")

    apart = [f"{corner} {mode}: {result['nf_db']:.4f} against {result['bench_nf_db']:.4f} dB"
             for (corner, mode), result in results.items()
             if not abs(result["nf_db"] - result["bench_nf_db"]) <= NF_LIMIT]
    if apart:
        raise BenchError(f"the budget run's noise figure is more than {NF_LIMIT} dB from the "
                         f"noise bench's:\n  " + "\n  ".join(apart))
    print(f"the noise figure of every budget run is within {NF_LIMIT} dB of the noise bench's")

    # the page takes only a whole record of the routed extracted core
    text = record(results, chosen.corners, chosen.modes, commit(), netlist_path, seconds)
    whole = (extracted and not chosen.no_routes and chosen.corners == list(CORNERS)
             and chosen.modes == list(GAINS))
    if whole:
        place(PAGE, text, BEGIN, END)
        print(f"wrote the record into {PAGE.relative_to(ROOT)}")
    else:
        (BUILD / "record.rst").write_text(text)
        print(f"wrote {(BUILD / 'record.rst').relative_to(ROOT)}, not the page, because the run "
              f"left out the drawn core, its routes, a corner or a mode")
    print(f"{len(jobs)} runs in {seconds:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise-budget: {error}", file=sys.stderr)
        sys.exit(1)
