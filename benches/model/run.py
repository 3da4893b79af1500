#!/usr/bin/env python3
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from kit import BenchError, emit, environment, existing, ngspice, parts, spiceinit  # noqa: E402
from kit import with_routes  # noqa: E402
from vband import band, function, model, noise, rawfile, sparam  # noqa: E402

HERE = Path(__file__).resolve().parent
OSDI = ROOT / "build" / "model" / "lna.osdi"
SOURCE = ROOT / "model" / "lna.va"
TIMEOUT = 900

SPARAM_CONTROL = """.control
sp lin 81 50e9 70e9 1
write core_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2 Rn
.endc
.end
"""


# a deck of the project with the corner and cells that signoff gives
def prepared(bench, *includes, control=None):
    title, body = parts(bench, control)
    return "".join([f"{title}\n", *(f".include {path}\n" for path in includes), body])


def network_sweep(path):
    ntwk = sparam.read_network(path)
    return ntwk, model.sweep(ntwk.f, ntwk.s[:, 0, 0], ntwk.s[:, 1, 0], ntwk.s[:, 1, 1])


def noise_resistance(path, f=model.F_CENTRE):
    plot = rawfile.read(path).plot(vectors=("frequency", "rn"))
    freq = np.real(plot.vector("frequency"))
    rn = plot["rn"]
    if np.any(np.abs(np.imag(rn)) > 1e-9 * np.abs(np.real(rn))):
        raise BenchError(f"{path.name}: Rn has an imaginary part")
    return band.interpolate(freq, np.real(rn), f, "Rn")


def figures(ntwk, nf_db, pin, gain, prefix):
    p1db = model.p1db_in(pin, gain)
    return {
        f"{prefix}s21_60g_db": sparam.s21_db_at(ntwk),
        f"{prefix}s11_max_db": sparam.s11_max_db(ntwk),
        f"{prefix}s22_max_db": sparam.s22_max_db(ntwk),
        f"{prefix}nf_60g_db": nf_db,
        f"{prefix}ip1db_dbm": p1db,
        f"{prefix}op1db_dbm": p1db + float(gain[0]) - 1.0,
    }


def main():
    run = Path(environment("SIGNOFF_DIR"))
    header = existing(environment("SIGNOFF_HEADER"), "corner header")
    extracted = existing(environment("SIGNOFF_NETLIST"), "cell netlist")
    temp = float(environment("SIGNOFF_TEMP"))
    existing(OSDI, "compiled model (make model)")
    if OSDI.stat().st_mtime < existing(SOURCE, "model source").stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}; run make model")
    shutil.copy(spiceinit(), run / ".spiceinit")
    shutil.copy(OSDI, run / "lna.osdi")

    # transistors, the core with its logged routes
    netlist = run / "lna_core_routed.spice"
    netlist.write_text(with_routes(extracted.read_text(), name=str(extracted)))
    deck = run / "core_sparam.sp"
    deck.write_text(prepared(ROOT / "benches" / "sparam.sp", header, netlist, control=SPARAM_CONTROL))
    ngspice("core s-parameters", run, deck.name, TIMEOUT)
    deck = run / "core_drive.sp"
    deck.write_text(prepared(HERE / "drive.sp", header, netlist))
    ngspice("core noise and tones", run, deck.name, TIMEOUT)

    core_ntwk, data = network_sweep(run / "core_sparam.raw")
    core_nf = noise.nf_at_db(run / "noise.raw", temp, model.Z0)
    rn = noise_resistance(run / "core_sparam.raw")
    core_pin, core_gain = function.tone_sweep(run / "tones.raw")

    # fit
    params = model.fit(data, core_nf, rn, temp, core_pin, core_gain)
    (run / "model.spice").write_text(model.card(params))

    # model
    # at the corner's temperature, for the source resistor's noise
    deck = run / "model.sp"
    deck.write_text(prepared(HERE / "model.sp", header))
    ngspice("model", run, deck.name, TIMEOUT)
    model_ntwk, _ = network_sweep(run / "model_sparam.raw")
    model_nf = noise.nf_at_db(run / "model_noise.raw", temp, model.Z0)
    model_pin, model_gain = function.tone_sweep(run / "model_tones.raw")

    core = figures(core_ntwk, core_nf, core_pin, core_gain, "core_")
    own = figures(model_ntwk, model_nf, model_pin, model_gain, "")
    out = {"s21_err_db": abs(own["s21_60g_db"] - core["core_s21_60g_db"]), **own, **core}
    for key, value in params.items():
        print(f"fit {key} {value:.6g}", file=sys.stderr)
    emit(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failure fails the bench
        print(f"model bench: error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
