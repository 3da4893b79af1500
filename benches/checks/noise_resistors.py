#!/usr/bin/env python3
import math
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from kit import BenchError, CORNERS, deck, printed, setup, simulate  # noqa: E402

RUN = ROOT / "build" / "noise_resistors"
BOLTZMANN = 1.380649e-23

HEADER = setup(CORNERS["tt"])

LONE = """lone {kind} against 4kTR
{header}
ir1 0 b1 dc 1u ac 1
xr1 b1 0 0 {kind} {size}
.control
op
let r_{kind} = v(b1)/1u
echo "r_{kind} = $&r_{kind}"
ac lin 1 60e9 60e9
let re_{kind} = real(v(b1))
echo "re_{kind} = $&re_{kind}"
noise v(b1) ir1 lin 1 60e9 60e9
setplot noise1
echo "v_{kind} = $&onoise_spectrum"
.endc
.end
"""
SIZES = {"rhigh": "w=1u l=1.6u", "rppd": "w=0.5u l=20.2u"}


def main():
    shutil.rmtree(RUN, ignore_errors=True)
    thermal = 4 * BOLTZMANN * 300.15

    # lone resistors fed by a noiseless current. The body capacitance shunts the
    # resistor at 60 GHz, so the open-circuit noise is compared with 4kT Re(Z).
    lone = {}
    for kind, size in SIZES.items():
        text = simulate(kind, RUN / kind, LONE.format(kind=kind, size=size, header=HEADER))
        lone.update(printed(text))
    print("resistor  R dc (ohm)  Re Z 60 GHz (ohm)  ngspice (nV/rtHz)  sqrt(4kT Re Z) (nV/rtHz)")
    failed = False
    for kind in ("rhigh", "rppd"):
        if any(f"{what}_{kind}" not in lone for what in ("r", "re", "v")):
            sys.exit(f"no figure for the lone {kind}")
        resistance, real_part, density = lone[f"r_{kind}"], lone[f"re_{kind}"], lone[f"v_{kind}"]
        expected = math.sqrt(thermal * real_part)
        print(f"{kind:8s}  {resistance:10.1f}  {real_part:17.1f}  {density * 1e9:17.3f}  {expected * 1e9:24.3f}")
        if not math.isfinite(density) or abs(density / expected - 1) > 0.05:
            failed = True

    # every rhigh and rppd of the noise bench contributes at 60 GHz
    control = ".control\nnoise v(rfout) vin lin 1 60e9 60e9 1\nsetplot noise1\nprint all\n.endc\n.end\n"
    bench = deck(ROOT / "benches" / "noise.sp", CORNERS["tt"], control)
    text = simulate("bench", RUN / "bench", bench)
    contributions = {}
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_n\.(\S+)\.nr1_body thermal noise\s*=\s*(\S+)", line)
        if match:
            contributions[match.group(1)] = float(match.group(2))
    if not contributions:
        sys.exit("no resistor contribution was printed")
    total = printed(text).get("onoise_spectrum")
    if total is None:
        sys.exit("no onoise_spectrum was printed")
    print()
    print("instance                       body thermal (nV/rtHz)  share of output noise power")
    for name, density in sorted(contributions.items()):
        print(f"{name:30s} {density * 1e9:22.4f}  {density ** 2 / total ** 2:12.2e}")
        if not math.isfinite(density) or density <= 0:
            failed = True
    if failed:
        sys.exit("a resistor is silent or off its 4kTR")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"noise_resistors: {error}")
