#!/usr/bin/env python3
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kit import GAINS, BenchError, environment, existing, gain, ngspice, parts  # noqa: E402
from kit import drawn_routes, emit, spiceinit, with_routes  # noqa: E402
from vband import function, noise, routes, sparam  # noqa: E402

TIMEOUT = 600
R_SOURCE = 50.0

# figures of low gain carry this prefix
PREFIX = {"high": "", "low": "low_"}


# a sign-off deck on the routed core in one gain mode, in a folder of its own
def simulate(run, bench, mode, header, netlist):
    folder = run / f"{bench}_{mode}"
    folder.mkdir()
    shutil.copy(spiceinit(), folder / ".spiceinit")
    title, body = parts(ROOT / "benches" / f"{bench}.sp")
    body = gain(body, mode, f"{bench}.sp")
    (folder / "deck.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    ngspice(f"{bench}, {mode} gain", folder, "deck.sp", TIMEOUT)
    return folder


def small_signal(run, header, routed, temp):
    out = {}
    for mode in GAINS:
        folder = simulate(run, "sparam", mode, header, routed)
        figures = sparam.figures(sparam.read_network(folder / "sparam.raw"))
        folder = simulate(run, "noise", mode, header, routed)
        figures["nf_60g_db"] = noise.nf_at_db(folder / "noise.raw", temp, R_SOURCE)
        out.update({PREFIX[mode] + key: value for key, value in figures.items()})
    return out


# the small-signal decks in both modes, or the function deck's 60 GHz tone,
# which is long and runs as a bench of its own
PARTS = ("small", "tone")


def main(argv):
    if len(argv) != 1 or argv[0] not in PARTS:
        raise BenchError(f"expected one argument, {' or '.join(PARTS)}")
    part = argv[0]
    run = Path(environment("SIGNOFF_DIR"))
    header = existing(environment("SIGNOFF_HEADER"), "corner header")
    netlist = existing(environment("SIGNOFF_NETLIST"), "cell netlist")
    temp = float(environment("SIGNOFF_TEMP"))

    found = drawn_routes()
    placed = routes.simulated(found)
    routed = run / "lna_core_routed.spice"
    routed.write_text(with_routes(netlist.read_text(), found, name=str(netlist)))
    for route in placed:
        print(f"route {route.name} {route.inductance * 1e12:.2f} pH at "
              f"{' '.join(route.place[1:])}", file=sys.stderr)

    out = {"routes_placed": float(len(placed)),
           "routes_ph": sum(route.inductance for route in placed) * 1e12}
    if part == "tone":
        folder = simulate(run, "function", "high", header, routed)
        out["gain_db"] = function.gain_from_raw(folder / "function.raw")
    else:
        out.update(small_signal(run, header, routed, temp))
        out["step_db"] = out["s21_60g_db"] - out["low_s21_60g_db"]

    emit(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:  # any failure fails the bench
        print(f"routes bench: error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
