#!/usr/bin/env python3
import cmath
import csv
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from vband import coil, friis, rawfile  # noqa: E402
from kit import BenchError, CORNERS, folder, ngspice, setup, spiceinit  # noqa: E402

BENCHES = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "friis"
TOP = ROOT / "design" / "lna_coils.spice"

CORNERS = {name: CORNERS[name] for name in ("tt", "slow_hot")}
BLOCKS = ("input", "stage1", "stage2")
CHAIN = "chain"
COILS = {
    "xlesd": ("rfin", "gnd"),
    "xlb": ("rf1", "b1"),
    "xle": ("e1", "gnd"),
    "xlc1": ("c2", "vs1"),
    "xlm": ("m", "b3"),
    "xlc2": ("c4", "vs2"),
}
VECTORS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2", "nfmin", "rn", "sopt", "nf")
FREQUENCY = 60e9
NF_LIMIT = 0.05
SELF_CHECK_LIMIT = 0.01
WORKERS = 3


def coil_params():
    try:
        found = coil.read_instances(TOP)
    except coil.CoilError as error:
        raise BenchError(f"coils of {TOP.relative_to(ROOT)}: {error}")
    lines = TOP.read_text().splitlines()
    names = sorted(instance.name.lower() for instance in found)
    if names != sorted(COILS):
        raise BenchError(f"{TOP.relative_to(ROOT)} has the coils {names}, the block "
                         f"testbenches place {sorted(COILS)}")

    params = []
    for instance in found:
        name = instance.name.lower()
        nodes = tuple(lines[instance.line - 1].lower().split()[1:3])
        if nodes != COILS[name]:
            raise BenchError(f"{TOP.relative_to(ROOT)}, line {instance.line}: {name} "
                             f"connects {nodes}, the block testbenches expect "
                             f"{COILS[name]}")
        params.append(f".param {name[1:]}_l={instance.l!r} {name[1:]}_rs={instance.rs!r}")
    return "\n".join(params) + "\n", {i.name.lower(): (i.l, i.rs) for i in found}


def run(corner, deck, coils_text):
    name = f"{corner}_{deck}"
    path = folder(BUILD / name)
    shutil.copy(BENCHES / f"{deck}.sp", path / f"{deck}.sp")
    (path / "setup.inc").write_text(setup(CORNERS[corner]))
    (path / "coils.inc").write_text(coils_text)
    ngspice(name, path, f"{deck}.sp")
    return read(name, path / "sparam.raw")


def read(name, path):
    if not path.is_file():
        raise BenchError(f"{name}: {path} was not written")
    try:
        plot = rawfile.read(path).plot(vectors=VECTORS)
    except rawfile.RawFileError as error:
        raise BenchError(f"{name}: {error}")
    frequency = plot.scale.real
    hits = [i for i, f in enumerate(frequency) if abs(f - FREQUENCY) <= 1e-6 * FREQUENCY]
    if len(hits) != 1:
        raise BenchError(f"{name}: the sweep has no single point at "
                         f"{FREQUENCY / 1e9:g} GHz")
    index = hits[0]

    values = {vector: complex(plot[vector][index]) for vector in VECTORS}
    for vector, value in values.items():
        if not cmath.isfinite(value):
            raise BenchError(f"{name}: {vector} is {value} at {FREQUENCY / 1e9:g} GHz")
    for vector in ("nfmin", "rn", "nf"):
        if abs(values[vector].imag) > 1e-9 * max(abs(values[vector].real), 1.0):
            raise BenchError(f"{name}: {vector} has an imaginary part")
    return values


def two_port(corner, deck, values):
    name = f"{corner}_{deck}"
    s = ((values["s_1_1"], values["s_1_2"]), (values["s_2_1"], values["s_2_2"]))
    at_circuit = friis.TwoPort(deck, s, values["nfmin"].real, values["rn"].real,
                               values["sopt"])

    # the noise parameters must give back ngspice's own figure from 50 ohm
    own = 10 * math.log10(friis.noise_factor(at_circuit, 0j))
    if abs(own - values["nf"].real) > SELF_CHECK_LIMIT:
        raise BenchError(f"{name}: nfmin, rn and sopt give {own:.4f} dB from 50 ohm, "
                         f"ngspice gives {values['nf'].real:.4f} dB")

    # ngspice refers the .sp noise to the circuit temperature, not to 290 K
    return friis.two_port_at_t0(at_circuit, CORNERS[corner]["temp"])


def table_row(cells, widths):
    return "  ".join(f"{cell:<{width}}" if i == 0 else f"{cell:>{width}}"
                     for i, (cell, width) in enumerate(zip(cells, widths)))


def main():
    spiceinit()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    coils_text, coil_values = coil_params()
    BUILD.mkdir(parents=True, exist_ok=True)
    csv_path = BUILD / "blocks.csv"
    if csv_path.exists():
        csv_path.unlink()

    decks = BLOCKS + (CHAIN,)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(corner, deck): pool.submit(run, corner, deck, coils_text)
                for corner in CORNERS for deck in decks}
        failures = []
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))

    coils = ", ".join(f"{name} {l * 1e12:g} pH {rs:g} ohm"
                      for name, (l, rs) in coil_values.items())
    print(f"coils from {TOP.relative_to(ROOT)}: {coils}")

    # cascade per corner
    rows = []
    summary = []
    for corner, values in CORNERS.items():
        temp_c = values["temp"]
        chain = [two_port(corner, deck, results[(corner, deck)]) for deck in BLOCKS]
        try:
            result = friis.cascade_two_ports(chain)
        except friis.FriisError as error:
            raise BenchError(f"{corner}: {error}")
        whole = two_port(corner, CHAIN, results[(corner, CHAIN)])
        chain_nf = friis.nf_at_t0(results[(corner, CHAIN)]["nf"].real, temp_c)
        try:
            chain_gain = 10 * math.log10(friis.available_gain(whole.s, 0j))
        except friis.FriisError as error:
            raise BenchError(f"{corner}_{CHAIN}: {error}")

        print()
        print(friis.format_table(f"{corner} ({values['vdd']:.1f} V, {temp_c:g} C), "
                                 f"60 GHz, noise figures referred to 290 K", result))
        for row in result.rows:
            rows.append({"block": row.name, "corner": corner,
                         "gain_db": f"{row.gain_db:.6f}", "nf_db": f"{row.nf_db:.6f}",
                         "cum_gain_db": f"{row.cum_gain_db:.6f}",
                         "cum_nf_db": f"{row.cum_nf_db:.6f}"})
        summary.append((corner, result.nf_db, chain_nf, result.gain_db, chain_gain))

    with open(csv_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # cascade against the whole chain
    widths = (8, 13, 11, 13, 15, 13)
    print()
    print(table_row(("corner", "cascade_nf_db", "chain_nf_db", "difference_db",
                     "cascade_gain_db", "chain_gain_db"), widths))
    print("-" * (sum(widths) + 2 * (len(widths) - 1)))
    misses = []
    for corner, cascade_nf, chain_nf, cascade_gain, chain_gain in summary:
        difference = cascade_nf - chain_nf
        print(table_row((corner, f"{cascade_nf:.3f}", f"{chain_nf:.3f}",
                         f"{difference:+.4f}", f"{cascade_gain:.3f}",
                         f"{chain_gain:.3f}"), widths))
        if not abs(difference) <= NF_LIMIT:
            misses.append(f"{corner}: cascade {cascade_nf:.3f} dB, chain "
                          f"{chain_nf:.3f} dB")
    print(f"wrote {csv_path.relative_to(ROOT)}")
    if misses:
        raise BenchError(f"cascade and chain noise figures differ by more than "
                         f"{NF_LIMIT} dB: " + "; ".join(misses))
    print(f"cascade and chain noise figures agree within {NF_LIMIT} dB at every corner")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"friis: {error}", file=sys.stderr)
        sys.exit(1)
