#!/usr/bin/env python3
import math
import shutil
import sys
import textwrap
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import COILS, ROUTED, ROUTES, BenchError, CORNERS, coil_run, crossing  # noqa: E402
from kit import described, drawn_routes, netlist, options, run_all, spiceinit, table  # noqa: E402
from vband import coil  # noqa: E402
from vband.tolerance import HELD, deciding, held_margins  # noqa: E402

BUILD = ROOT / "build" / "tune"
GENERATOR = "make tune-coils (benches/tune/coils.py)"

# the sign-off corners and the two crossings that bound S21 and S11
CORNERS = dict(CORNERS, hbt_bcs_cold_2v2=crossing("bcs", "wcs", "tt", 2.2, -20.0),
               hbt_wcs_hot_2v0=crossing("wcs", "bcs", "tt", 2.0, 85.0))
NOISE_CORNER = "slow_hot"

# low gain's own rows on match, band and K, at the sign-off corners
LOW_GAIN = " low"
LOW_GAIN_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")

# each coil's nodes; the drawn routes in series with it are those that the
# layout logs "in coil NAME"
NODES = {"xlesd": ("rfin", "gnd"), "xlb": ("rf1", "b1"), "xle": ("e1", "gnd"),
         "xlc1": ("c2", "vs1"), "xlm": ("m", "b3"), "xlc2": ("c4", "vs2")}
GROUPS = (("esd shunt, also tunes out the pad and cin's bottom plate", ("xlesd",)),
          ("input match", ("xlb", "xle")),
          ("stage 1 load and interstage", ("xlc1", "xlm")),
          ("stage 2 load", ("xlc2",)))

# a coil keeps at least this much of its own beside its routes, and must
# resonate above the K sweep's 150 GHz
SPARE = 3e-12
SELF_RESONANCE = 150e9
S22_TARGET = -10.3
EVALUATIONS = 170
TIMEOUT = 300

# every coil at each factor must still hold the match and the band, for at
# most this loss of S21 at slow_hot against the set found without it
TOLERANCE = (0.97, 1.03)
S21_COST = 1.0
NOMINAL_WEIGHT = 10.0
# the share of the least nominal margin found without the tolerance that the
# search with it must keep
NOMINAL_KEEP = 0.5


def arguments():
    parser = options("the coil search on the extracted core with its routes in high gain",
                     tuple(CORNERS), modes=("high",))
    parser.add_argument("--no-s22", action="store_true",
                        help="drop the term that holds S22 near its target")
    parser.add_argument("--no-tolerance", action="store_true",
                        help="stop after the search without the coil tolerance")
    parser.add_argument("--evaluations", type=int, default=EVALUATIONS,
                        help=f"coil sets tried by each search, {EVALUATIONS} unless given")
    chosen = parser.parse_args()
    if NOISE_CORNER not in chosen.corners:
        parser.error(f"--corners must hold {NOISE_CORNER}, where the noise figure and the "
                     f"cost in S21 are taken")
    if chosen.evaluations < 1:
        parser.error("--evaluations must be at least 1")
    return chosen


def floors():
    found = drawn_routes()
    least = {}
    for name in NODES:
        drawn = [route for route in found if route.place == ("coil", name)]
        if not drawn:
            raise BenchError(f"{ROUTES.relative_to(ROOT)} has no route in coil {name}")
        least[name] = sum(route.inductance for route in drawn) + SPARE
    strays = sorted({route.place[1] for route in found if route.place[0] == "coil"} - set(NODES))
    if strays:
        raise BenchError(f"{ROUTES.relative_to(ROOT)} names routes in coils that are not "
                         f"tuned: {', '.join(strays)}")
    return least


def coils_text(values, netlist_path):
    head = (f"the coils beside the drawn core, written by {GENERATOR} on the "
            f"{described(netlist_path)}. rs sets the whole model's Q to 12 at 60 GHz "
            f"(python3 -m vband.coil gives rs for a value). Each l is the whole series "
            f"inductance, the drawn routes to the core's pins included (Layout of the core, "
            f"Routes in series with the coils).")
    lines = [f"* {line}" for line in textwrap.wrap(head, 78, break_on_hyphens=False)]
    lines.append(".subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd")
    for comment, names in GROUPS:
        lines += ["", f"* {comment}"]
        for name in names:
            a, b = NODES[name]
            lines.append(f"{name} {a} {b} gnd coil_2pi {coil.values_text(values[name])}")
    return "\n".join(lines + [".ends lna_coils"]) + "\n"


def run(tag, corner, factor, bench, job):
    mode = "low" if corner.endswith(LOW_GAIN) else "high"
    corner = corner.removesuffix(LOW_GAIN)
    return coil_run(f"{tag} {corner} x{factor:g} {bench} {mode}",
                    BUILD / f"{tag}_{corner}_x{factor:g}_{bench}_{mode}", bench, CORNERS[corner],
                    job["coils"][factor], job["netlist"], job["extracted"], mode=mode,
                    timeout=TIMEOUT)


# figures by (corner, factor) of every job, a job being (corner, factor, bench)
def evaluate(tag, values, jobs, setting):
    text = coils_text(values, setting["netlist"])
    files = {}
    for factor in sorted({factor for _, factor, _ in jobs}):
        files[factor] = BUILD / "coils" / f"{tag}_x{factor:g}.spice"
        files[factor].parent.mkdir(parents=True, exist_ok=True)
        files[factor].write_text(coil.rescaled(text, factor))
    job = dict(setting, coils=files)
    found, failures = run_all({(tag, *key): job for key in jobs}, run, setting["workers"])
    if failures:
        raise BenchError("runs that failed:\n" + "\n".join(f"  {item}" for item in failures))
    results = {}
    for (_, corner, factor, _), figures in found.items():
        results.setdefault((corner, factor), {}).update(figures)
    return results


# the margin of each binding row, in dB and GHz, with S21 and K scaled down
# because they have more room and the noise figure's doubled. delta stays near
# 0.85 whatever the coils, so it is checked at the end and left out of the cost.
def binding(figures):
    found = {"s11_band": -10 - figures["s11_max_db"], "band_low": 57 - figures["f3db_low_ghz"],
             "band_high": figures["f3db_high_ghz"] - 64, "k_min": (figures["k_min"] - 1) / 3,
             "s21_60g": (figures["s21_60g_db"] - 14) / 2}
    if "nf_60g_db" in figures:
        found["nf_60g"] = 2 * (6 - figures["nf_60g_db"])
    return found


def binding_low(figures):
    return {"s11_band": -10 - figures["s11_max_db"], "s22_band": -10 - figures["s22_max_db"],
            "band_low": 57 - figures["f3db_low_ghz"], "band_high": figures["f3db_high_ghz"] - 64,
            "k_min": (figures["k_min"] - 1) / 3}


def rows_of(corner, figures):
    return binding_low(figures) if corner.endswith(LOW_GAIN) else binding(figures)


def margins(results):
    return [value for (corner, factor), figures in results.items() if factor == 1.0
            for value in rows_of(corner, figures).values()]


# the tolerance margins of the deciding runs and the S21 left of the budget
def tolerance_margins(results, reference_s21):
    found = [value for key, figures in results.items() if key[1] != 1.0
             for value in held_margins(figures).values()]
    if reference_s21 is not None:
        found.append(results[(NOISE_CORNER, 1.0)]["s21_60g_db"] - (reference_s21 - S21_COST))
    return found


# the binding rows at the coils' own values come first: a nominal margin
# under the floor (0 in the first search, a share of its margin in the second)
# costs ten times the shortfall on top, so the search with the tolerance never
# trades the margin of a row of the specification for a scaled run that it
# cannot hold anyway
def cost(results, s22_weight, reference_s21=None, floor=0.0):
    nominal = margins(results)
    found = nominal + tolerance_margins(results, reference_s21)
    value = -min(found) - 0.05 * sum(min(margin, 2) for margin in found) / len(found)
    value += NOMINAL_WEIGHT * max(0.0, floor - min(nominal))
    value += s22_weight * sum(max(0, figures["s22_max_db"] - S22_TARGET)
                              for (_, factor), figures in results.items() if factor == 1.0)
    return value


def search(start, least, jobs, setting, evaluations, s22_weight, reference_s21=None,
           floor=0.0):
    names = list(NODES)
    best = {}
    count = [0]

    def objective(x):
        values = {name: start[name] * math.exp(step) for name, step in zip(names, x)}
        if any(values[name] < least[name] for name in names):
            return 1e3
        try:
            # None is a coil that does not resonate below 1 THz
            resonances = [coil.self_resonance(value * factor,
                                              coil.series_resistance(value * factor))
                          for value in values.values() for factor in (1.0, *TOLERANCE)]
        except coil.CoilError:
            return 1e3
        if any(found is not None and found < SELF_RESONANCE for found in resonances):
            return 1e3
        count[0] += 1
        results = evaluate(f"run{count[0] % 4}", values, jobs, setting)
        value = cost(results, s22_weight, reference_s21, floor)
        if not best or value < best["cost"]:
            best.update(cost=value, values=values, results=results)
        return value

    x0 = np.zeros(len(names))
    simplex = [x0] + [x0 + 0.15 * row for row in np.eye(len(names))]
    minimize(objective, x0, method="Nelder-Mead",
             options={"maxfev": evaluations, "initial_simplex": simplex, "xatol": 0.005,
                      "fatol": 0.01})
    if not best:
        raise BenchError("no coil set could be simulated")
    best["count"] = count[0]
    return best


def nominal_jobs(corners):
    return ([(corner, 1.0, "sparam") for corner in corners] + [(NOISE_CORNER, 1.0, "noise")]
            + [(corner + LOW_GAIN, 1.0, "sparam") for corner in LOW_GAIN_CORNERS
               if corner in corners])


def print_values(values, start, least):
    for name in NODES:
        print(f"{name:6s} l={values[name] * 1e12:.1f}p (routes {(least[name] - SPARE) * 1e12:.1f}p,"
              f" start {start[name] * 1e12:.1f}p)")


def print_figures(results, corners):
    keys = ("s21_60g_db", "s11_max_db", "s22_max_db", "f3db_low_ghz", "f3db_high_ghz", "k_min",
            "nf_60g_db")
    lines = [["corner", "coils", *keys]]
    for factor in (1.0, *TOLERANCE):
        for corner in [*corners, *(corner + LOW_GAIN for corner in corners)]:
            figures = results.get((corner, factor))
            if figures is None:
                continue
            lines.append([corner, f"{factor:g}", *(f"{figures[key]:.4g}" if key in figures
                                                   else "" for key in keys)])
    print(table(lines))


def main():
    chosen = arguments()
    spiceinit()
    netlist_path, extracted = netlist(chosen)
    setting = {"netlist": netlist_path, "extracted": extracted, "workers": chosen.workers}
    s22_weight = 0.0 if chosen.no_s22 else 1.0
    start = {instance.name.lower(): instance.l for instance in coil.read_instances(COILS)}
    if sorted(start) != sorted(NODES):
        raise BenchError(f"{COILS.relative_to(ROOT)} has the coils {sorted(start)}")
    least = floors()
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    corners = chosen.corners

    # the search without the tolerance
    reference = search(start, least, nominal_jobs(corners), setting, chosen.evaluations,
                       s22_weight)
    reference_s21 = reference["results"][(NOISE_CORNER, 1.0)]["s21_60g_db"]
    print(f"without the tolerance: {reference['count']} coil sets on the "
          f"{described(netlist_path)}, least margin "
          f"{min(margins(reference['results'])):.3f}")
    print_values(reference["values"], start, least)
    chosen_set = reference

    if not chosen.no_tolerance:
        spread = [(corner, factor, "sparam") for corner in corners for factor in TOLERANCE]
        around = evaluate("reference", reference["values"], spread, setting)
        decide = deciding(around)
        print()
        print("corners that decide each row with the coils scaled, from the set above")
        print(table([["row", *(f"x{factor:g}" for factor in TOLERANCE)],
                     *([row, *(decide[(row, factor)][0] for factor in TOLERANCE)]
                       for row in HELD)]))
        pairs = sorted({(corner, factor) for corner, factor in decide.values()})
        jobs = nominal_jobs(corners) + [(corner, factor, "sparam") for corner, factor in pairs]
        floor = NOMINAL_KEEP * max(0.0, min(margins(reference["results"])))
        chosen_set = search(reference["values"], least, jobs, setting, chosen.evaluations,
                            s22_weight, reference_s21, floor)
        print()
        least_margin = min(margins(chosen_set["results"])
                           + tolerance_margins(chosen_set["results"], reference_s21))
        print(f"with the tolerance: {chosen_set['count']} coil sets, least margin "
              f"{least_margin:.3f}, least nominal margin "
              f"{min(margins(chosen_set['results'])):.3f} (floor {floor:.3f})")
        print_values(chosen_set["values"], start, least)

    # every corner and factor of the set found
    check = nominal_jobs(corners)
    if not chosen.no_tolerance:
        check += [(corner, factor, "sparam") for corner in corners for factor in TOLERANCE]
    results = evaluate("check", chosen_set["values"], check, setting)
    print()
    print_figures(results, corners)

    if not chosen.no_tolerance:
        s21 = results[(NOISE_CORNER, 1.0)]["s21_60g_db"]
        misses = [f"{row} at {corner} x{factor:g}: margin {margin:.3f}"
                  for (corner, factor), figures in sorted(results.items()) if factor != 1.0
                  for row, margin in held_margins(figures).items() if margin < 0]
        print()
        print(f"S21 at {NOISE_CORNER}: {s21:.2f} dB, {reference_s21 - s21:.2f} dB under the set "
              f"found without the tolerance ({reference_s21:.2f} dB), budget {S21_COST:g} dB")
        if misses or reference_s21 - s21 > S21_COST:
            print("the tolerance is not held within the budget; the search got as far as:")
            for line in misses:
                print(f"  {line}")
        else:
            print(f"band_low, band_high, S11 and S22 hold with every coil at "
                  f"{' and '.join(f'{factor:g}' for factor in TOLERANCE)} times its value")

    # K must stay above 1 and delta below it, the other limits hold on the line
    failed = [f"{row} at {corner}: margin {value:.3f}" for (corner, factor), figures
              in sorted(results.items()) if factor == 1.0
              for row, value in {**rows_of(corner, figures),
                                 "delta_max": 1 - figures["delta_max"]}.items()
              if value < 0 or (value == 0 and row in ("k_min", "delta_max"))]
    if failed:
        raise BenchError("a binding row misses, no coils written:\n  "
                         + "\n  ".join(failed))

    target = COILS if netlist_path == ROUTED else BUILD / "lna_coils.spice"
    target.write_text(coils_text(chosen_set["values"], netlist_path))
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
