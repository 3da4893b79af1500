#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import EXTRACTED, ROUTES, BenchError, CORNERS, crossing, deck, routes  # noqa: E402
from kit import simulate, spiceinit  # noqa: E402
from vband import coil, noise, sparam  # noqa: E402

BUILD = ROOT / "build" / "tune"
COILS = ROOT / "design" / "lna_coils.spice"

# the sign-off corners and the two crossings that bound S21 and S11
CORNERS = dict(CORNERS, hbt_bcs_cold_2v2=crossing("bcs", "wcs", "tt", 2.2, -20.0),
               hbt_wcs_hot_2v0=crossing("wcs", "bcs", "tt", 2.0, 85.0))
NOISE_CORNER = "slow_hot"

# each coil's nodes and the drawn routes in series with it
NODES = {"xlesd": ("rfin", "gnd"), "xlb": ("rf1", "b1"), "xle": ("e1", "gnd"),
         "xlc1": ("c2", "vs1"), "xlm": ("m", "b3"), "xlc2": ("c4", "vs2")}
ROUTED = {"xlesd": ("rfin",), "xlb": ("rf1", "b1"), "xle": ("e1", "le_gnd"),
          "xlc1": ("c2", "vs1"), "xlm": ("c2_to_cm", "m_to_cm_top", "b3_to_q3_base"),
          "xlc2": ("c4_to_pin", "vs2")}

# a coil keeps at least this much of its own beside its routes, and must
# resonate above the K sweep's 150 GHz
SPARE = 3e-12
SELF_RESONANCE = 150e9
S22_TARGET = -10.3
EVALUATIONS = 170
TIMEOUT = 300


def floors():
    found = routes()
    least = {}
    for name, drawn in ROUTED.items():
        missing = [route for route in drawn if route not in found]
        if missing:
            raise BenchError(f"{ROUTES.relative_to(ROOT)} has no route {missing[0]}")
        least[name] = sum(found[route] for route in drawn) * 1e-12 + SPARE
    return least


def coils_text(values):
    lines = [".subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd"]
    for name, value in values.items():
        a, b = NODES[name]
        lines.append(f"{name} {a} {b} gnd coil_2pi l={value:.6g} "
                     f"rs={coil.series_resistance(value):.6g}")
    return "\n".join(lines + [".ends lna_coils"]) + "\n"


def run(tag, corner, bench, coils):
    path = BUILD / f"{tag}_{corner}_{bench}"
    text = deck(ROOT / "benches" / f"{bench}.sp", CORNERS[corner], netlist=EXTRACTED,
                extracted=True)
    if f".include {COILS}\n" not in text:
        raise BenchError(f"{bench}.sp does not include {COILS.relative_to(ROOT)}")
    text = text.replace(f".include {COILS}\n", f".include {coils}\n")
    simulate(f"{tag} {corner} {bench}", path, text, TIMEOUT)
    if bench == "sparam":
        return sparam.figures(sparam.read_network(path / "sparam.raw"))
    return {"nf_60g_db": noise.nf_at_db(path / "noise.raw", CORNERS[corner]["temp"], 50.0)}


def evaluate(tag, values):
    inputs = BUILD / "coils" / f"{tag}.spice"
    inputs.parent.mkdir(parents=True, exist_ok=True)
    inputs.write_text(coils_text(values))
    jobs = [(corner, "sparam") for corner in CORNERS] + [(NOISE_CORNER, "noise")]
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {job: pool.submit(run, tag, *job, inputs) for job in jobs}
    results = {}
    for (corner, _), future in futures.items():
        results.setdefault(corner, {}).update(future.result())
    return results


# the least margin of any binding row, in dB and GHz, with S21 and K scaled
# down because they have more room; S22 is held near its own row
def margins(results):
    found = []
    for figures in results.values():
        found += [-10 - figures["s11_max_db"], 57 - figures["f3db_low_ghz"],
                  figures["f3db_high_ghz"] - 64, (figures["k_min"] - 1) / 3,
                  (figures["s21_60g_db"] - 14) / 2]
    found.append(2 * (6 - results[NOISE_CORNER]["nf_60g_db"]))
    return found


def cost(results, s22_weight):
    found = margins(results)
    value = -min(found) - 0.05 * sum(min(margin, 2) for margin in found) / len(found)
    value += s22_weight * sum(max(0, figures["s22_max_db"] - S22_TARGET)
                              for figures in results.values())
    return value


def main():
    spiceinit()
    if not EXTRACTED.is_file():
        raise BenchError(f"{EXTRACTED.relative_to(ROOT)} not found, run make extract")
    s22_weight = 0.0 if "--no-s22" in sys.argv[1:] else 1.0
    start = {instance.name.lower(): instance.l for instance in coil.read_instances(COILS)}
    if sorted(start) != sorted(NODES):
        raise BenchError(f"{COILS.relative_to(ROOT)} has the coils {sorted(start)}")
    least = floors()
    names = list(NODES)
    best = {}
    count = [0]

    def objective(x):
        values = {name: start[name] * math.exp(step) for name, step in zip(names, x)}
        if any(values[name] < least[name] for name in names):
            return 1e3
        try:
            # None is a coil that does not resonate below 1 THz
            resonances = [coil.self_resonance(value, coil.series_resistance(value))
                          for value in values.values()]
        except coil.CoilError:
            return 1e3
        if any(found is not None and found < SELF_RESONANCE for found in resonances):
            return 1e3
        count[0] += 1
        results = evaluate(f"run{count[0] % 4}", values)
        value = cost(results, s22_weight)
        if not best or value < best["cost"]:
            best.update(cost=value, values=values, results=results)
        return value

    x0 = np.zeros(len(names))
    simplex = [x0] + [x0 + 0.15 * row for row in np.eye(len(names))]
    minimize(objective, x0, method="Nelder-Mead",
             options={"maxfev": EVALUATIONS, "initial_simplex": simplex, "xatol": 0.005,
                      "fatol": 0.01})
    if not best:
        raise BenchError("no coil set could be simulated")

    print(f"{count[0]} coil sets on the extracted core, least margin "
          f"{min(margins(best['results'])):.3f}")
    print()
    for name in names:
        value = best["values"][name]
        print(f"{name:6s} l={value * 1e12:.1f}p (routes {(least[name] - SPARE) * 1e12:.1f}p, "
              f"start {start[name] * 1e12:.1f}p)")
    print()
    keys = ("s21_60g_db", "s11_max_db", "s22_max_db", "f3db_low_ghz", "f3db_high_ghz",
            "k_min", "nf_60g_db")
    print(f"{'corner':18s}" + "".join(f"{key:>15s}" for key in keys))
    for corner, figures in best["results"].items():
        print(f"{corner:18s}" + "".join(f"{figures[key]:15.4g}" if key in figures else
                                        f"{'':15s}" for key in keys))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
