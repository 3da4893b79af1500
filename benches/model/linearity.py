#!/usr/bin/env python3
import csv
import math
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))


from kit import CORNERS, BenchError, ngspice  # noqa: E402
from vband import function, model, rawfile, sparam  # noqa: E402

HERE = Path(__file__).resolve().parent
FITS = ROOT / "build" / "signoff" / "lna.sim.model" / "spec" / "model"
BUILD = ROOT / "build" / "linearity"
OSDI = ROOT / "build" / "model" / "lna.osdi"
PLOT = ROOT / "doc" / "datasheet_gain.png"
AGREEMENT = ROOT / "doc" / "datasheet_model.png"

# two tones 100 MHz apart, read over one beat period
TONES = {"f1": 60.0e9, "f2": 60.1e9, "low": 59.9e9, "high": 60.2e9}
BEAT = 10e-9


def dbm(peak):
    return 10.0 * math.log10(peak ** 2 / (2.0 * model.Z0) / 1e-3)


def two_tone(path):
    rows = []
    for plot in rawfile.read(path):
        t = plot["time"]
        src = plot.vector("v(src)", "src")
        out = plot.vector("v(out)", "out")
        phasor = {}
        for name, f in TONES.items():
            periods = round(f * BEAT)
            phasor[name] = abs(function.tone_phasor(t, out, f, periods, what=f"v(out) at {f / 1e9:g} GHz"))
        drive = abs(function.tone_phasor(t, src, TONES["f1"], round(TONES["f1"] * BEAT), what="v(src)"))
        pin = float(function.available_dbm(drive))
        fundamental = dbm(0.5 * (phasor["f1"] + phasor["f2"]))
        third = dbm(0.5 * (phasor["low"] + phasor["high"]))
        oip3 = fundamental + (fundamental - third) / 2.0
        rows.append({"pin_dbm": pin, "gain_db": fundamental - pin, "im3_dbc": third - fundamental,
                     "oip3_dbm": oip3, "iip3_dbm": oip3 - (fundamental - pin)})
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} two-tone records, expected at least 2")
    return sorted(rows, key=lambda row: row["pin_dbm"])


def corner(name):
    fitted = FITS / name
    card = fitted / "model.spice"
    if not card.is_file():
        raise BenchError(f"{card} not found; run signoff sim signoff/lna.toml model first")
    run = BUILD / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(card, run / "model.spice")
    shutil.copy(OSDI, run / "lna.osdi")
    shutil.copy(HERE / "linearity.sp", run / "linearity.sp")
    ngspice(f"linearity {name}", run, "linearity.sp", 600)

    pin, gain = function.tone_sweep(run / "tones.raw")
    core_pin, core_gain = function.tone_sweep(fitted / "tones.raw")
    p1db = model.p1db_in(pin, gain)
    tones = two_tone(run / "twotone.raw")
    return {
        "pin": pin, "gain": gain, "core_pin": core_pin, "core_gain": core_gain,
        "gain_db": float(gain[0]), "ip1db_dbm": p1db, "op1db_dbm": p1db + float(gain[0]) - 1.0,
        "core_ip1db_dbm": model.p1db_in(core_pin, core_gain),
        "tones": tones, "iip3_dbm": tones[0]["iip3_dbm"], "oip3_dbm": tones[0]["oip3_dbm"],
        "isat_ma": float(card.read_text().split("isat=")[1].split()[0]) * 1e3,
    }


def draw(results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for index, (name, result) in enumerate(results.items()):
        colour = f"C{index}"
        ax.plot(result["pin"], result["gain"], "-", color=colour, label=name)
        ax.plot(result["core_pin"], result["core_gain"], "o", color=colour, markersize=4)
    ax.set_xlabel("available input power at 60 GHz (dBm)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("gain against input power: model (lines), extracted core (dots)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOT, dpi=90)
    plt.close(fig)


# S21 and S11 of the model against the transistors, from the model bench's runs
def draw_agreement():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for index, name in enumerate(CORNERS):
        colour = f"C{index}"
        for raw, style, label in (("core_sparam.raw", "-", name), ("model_sparam.raw", "--", None)):
            path = FITS / name / raw
            if not path.is_file():
                raise BenchError(f"{path} not found")
            ntwk = sparam.read_network(path)
            axes[0].plot(ntwk.f / 1e9, sparam.db(ntwk.s[:, 1, 0]), style, color=colour, label=label)
            axes[1].plot(ntwk.f / 1e9, sparam.db(ntwk.s[:, 0, 0]), style, color=colour)
    for ax, what in zip(axes, ("|S21| (dB)", "|S11| (dB)")):
        ax.axvspan(57, 64, color="0.9")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(what)
        ax.grid(True, alpha=0.4)
    axes[0].legend(fontsize=7)
    fig.suptitle("extracted core (solid) and model (dashed)", fontsize=10)
    fig.tight_layout()
    fig.savefig(AGREEMENT, dpi=90)
    plt.close(fig)


def main():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} not found; run make model")
    results = {name: corner(name) for name in CORNERS}

    columns = ("gain_db", "ip1db_dbm", "op1db_dbm", "core_ip1db_dbm", "iip3_dbm", "oip3_dbm", "isat_ma")
    with open(BUILD / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner",) + columns)
        for name, result in results.items():
            writer.writerow([name] + [f"{result[key]:.3f}" for key in columns])
    print("corner     " + " ".join(f"{key:>14}" for key in columns))
    for name, result in results.items():
        print(f"{name:10} " + " ".join(f"{result[key]:14.2f}" for key in columns))
    print("two tones, IIP3 at each power per tone (dBm): slope check")
    for name, result in results.items():
        cells = ", ".join(f"{row['pin_dbm']:.1f}: IM3 {row['im3_dbc']:.1f} dBc, IIP3 {row['iip3_dbm']:.2f}"
                          for row in result["tones"])
        print(f"{name:10} {cells}")
    draw(results)
    draw_agreement()
    print(f"wrote {BUILD / 'linearity.csv'}, {PLOT.relative_to(ROOT)} and {AGREEMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"linearity: error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
