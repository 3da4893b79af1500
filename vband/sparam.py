from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from . import band, rawfile

Z0 = 50.0
VECTORS = {"s_1_1": (0, 0), "s_2_1": (1, 0), "s_1_2": (0, 1), "s_2_2": (1, 1)}

F_CENTRE = 60e9
MATCH_BAND = (57e9, 64e9)
STABILITY_BAND = (1e9, 150e9)


class SparamError(ValueError):
    pass


def network_from_plot(plot: rawfile.Plot, z0: float = Z0,
                      name: str = "sparam") -> skrf.Network:
    freq = np.asarray(plot.vector("frequency"))
    if np.iscomplexobj(freq):
        if np.any(np.abs(freq.imag) > 1e-9 * np.abs(freq.real)):
            raise SparamError("frequency vector has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise SparamError("frequency vector has non-finite or non-positive values")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise SparamError("frequency sweep is not strictly increasing")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for vec, (i, j) in VECTORS.items():
        values = np.asarray(plot[vec], dtype=complex)
        if not np.all(np.isfinite(values)):
            bad = np.nonzero(~np.isfinite(values))[0][0]
            raise SparamError(
                f"{vec} is not finite at {freq[bad] / 1e9:.6g} GHz"
            )
        s[:, i, j] = values
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0, name=name)


def read_network(path: str | Path, z0: float = Z0) -> skrf.Network:
    raw = rawfile.read(path)
    plot = raw.plot(vectors=tuple(VECTORS))
    return network_from_plot(plot, z0=z0, name=Path(path).stem)


def db(values) -> np.ndarray:
    # a zero gives -inf, which the band functions reject
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def _two_port(ntwk: skrf.Network) -> None:
    if ntwk.nports != 2:
        raise SparamError(f"expected a two-port, got {ntwk.nports} ports")


def s21_db_at(ntwk: skrf.Network, f: float = F_CENTRE) -> float:
    _two_port(ntwk)
    return band.interpolate(ntwk.f, db(ntwk.s[:, 1, 0]), f, "|S21| dB")


def s11_max_db(ntwk: skrf.Network, lo: float = MATCH_BAND[0],
               hi: float = MATCH_BAND[1]) -> float:
    _two_port(ntwk)
    return band.worst(ntwk.f, db(ntwk.s[:, 0, 0]), lo, hi, kind="max",
                      what="|S11| dB").value


def s22_max_db(ntwk: skrf.Network, lo: float = MATCH_BAND[0],
               hi: float = MATCH_BAND[1]) -> float:
    _two_port(ntwk)
    return band.worst(ntwk.f, db(ntwk.s[:, 1, 1]), lo, hi, kind="max",
                      what="|S22| dB").value


def s21_edges(ntwk: skrf.Network, drop: float = 3.0) -> band.Edges:
    _two_port(ntwk)
    return band.edges(ntwk.f, db(ntwk.s[:, 1, 0]), drop=drop, what="|S21| dB")


def k_min(ntwk: skrf.Network, lo: float = STABILITY_BAND[0],
          hi: float = STABILITY_BAND[1]) -> float:
    _two_port(ntwk)
    k = np.asarray(ntwk.stability, dtype=float)
    return band.worst(ntwk.f, k, lo, hi, kind="min", what="Rollett K").value


def delta(ntwk: skrf.Network) -> np.ndarray:
    _two_port(ntwk)
    s = ntwk.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def delta_max(ntwk: skrf.Network, lo: float = STABILITY_BAND[0],
              hi: float = STABILITY_BAND[1]) -> float:
    return band.worst(ntwk.f, delta(ntwk), lo, hi, kind="max",
                      what="|delta|").value


def figures(ntwk: skrf.Network) -> dict[str, float]:
    edges = s21_edges(ntwk)
    out = {
        "s21_60g_db": s21_db_at(ntwk),
        "s11_max_db": s11_max_db(ntwk),
        "s22_max_db": s22_max_db(ntwk),
        "f3db_low_ghz": edges.low / 1e9,
        "f3db_high_ghz": edges.high / 1e9,
        "k_min": k_min(ntwk),
        "delta_max": delta_max(ntwk),
    }
    for key, value in out.items():
        if not np.isfinite(value):
            raise SparamError(f"{key} is not finite ({value})")
    return out


def plot_network(ntwk: skrf.Network, png: str | Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5))
    f_ghz = ntwk.f / 1e9
    for vec, (i, j) in VECTORS.items():
        label = f"S{i + 1}{j + 1}"
        style = "-" if j == 0 else "--"  # reverse terms dashed so overlaps show
        ax.plot(f_ghz, db(ntwk.s[:, i, j]), style, label=label)
    ax.axvspan(MATCH_BAND[0] / 1e9, MATCH_BAND[1] / 1e9, color="0.9")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S| (dB)")
    ax.set_title(ntwk.name or "S-parameters")
    ax.grid(True, alpha=0.4)
    ax.legend()
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m vband.sparam",
        description="S-parameter figures of an ngspice .sp raw file.",
    )
    parser.add_argument("raw", help="raw file with s_1_1 s_2_1 s_1_2 s_2_2")
    parser.add_argument("--png", help="also draw |S| in dB into this file")
    args = parser.parse_args(argv)
    try:
        ntwk = read_network(args.raw)
        values = figures(ntwk)
        if args.png:
            plot_network(ntwk, args.png)
    except (ValueError, KeyError, OSError) as exc:
        print(f"vband.sparam: error: {exc}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
