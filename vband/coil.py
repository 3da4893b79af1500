"""Analytic model of the project's coil, ``design/coil_2pi.spice``.

The subcircuit ``coil_2pi a b gnd l=100p rs=1`` is::

    a --[rs/2]-- a1 --[l/2]-- m --[l/2]-- b1 --[rs/2]-- b
    |                         |                         |
  [cox/4]                  [cox/2]                   [cox/4]
  [100 ohm]                [100 ohm]                 [100 ohm]
    |                         |                         |
   gnd                       gnd                       gnd

with the oxide capacitance cox = 0.03 fF per pH of l.  The coil's Q is the
one-port Q seen at ``a`` with ``b`` (and ``gnd``) grounded,
Q = -Im(Y11) / Re(Y11); its self-resonance is the lowest frequency above
60 GHz where Im(Y11) crosses zero.  With ``b`` grounded the shunt branch
at ``b`` is shorted and drops out.

``python3 -m vband.coil 45p 120p`` prints, for each inductance, the series
resistance rs that gives the whole model Q = 12 at 60 GHz, as
``l=45p rs=1.4082``.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from scipy.optimize import brentq

__all__ = [
    "CoilError",
    "COX_PER_HENRY",
    "R_OXIDE",
    "SUBCKT",
    "parse_value",
    "y11",
    "quality",
    "self_resonance",
    "series_resistance",
    "CoilInstance",
    "instances",
    "read_instances",
    "main",
]

#: Oxide capacitance per inductance: 0.03 fF per pH, in F/H.
COX_PER_HENRY = 0.03e-15 / 1e-12
#: Resistor in series with each oxide capacitance, ohm.
R_OXIDE = 100.0
#: Name of the subcircuit in design/coil_2pi.spice.
SUBCKT = "coil_2pi"

Q_TARGET = 12.0
F_DESIGN = 60e9
#: Inductances the command line accepts, H (catches a wrong suffix).
L_RANGE = (0.1e-12, 100e-9)


class CoilError(ValueError):
    """A coil value or netlist line that cannot be used."""


# ---------------------------------------------------------------------------
# SPICE numbers

_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)\Z",
    re.IGNORECASE,
)


def parse_value(text: str) -> float:
    """A SPICE number such as ``45p``, ``1.2e-10``, ``3.6`` or ``45pH``.

    Scale suffixes t, g, meg, k, m, mil, u, n, p, f, a (any case); letters
    after the suffix are units and are ignored, as SPICE does.  Anything
    else (an expression in braces, a parameter name) raises CoilError.
    """
    token = text.strip()
    match = _SPICE_NUMBER.match(token)
    if not match:
        raise CoilError(f"not a SPICE number: {text!r}")
    number, scale, unit = match.groups()
    if not scale and unit[:1].lower() == "e":
        raise CoilError(f"garbled exponent in {text!r}")
    value = float(number) * (_SCALE[scale.lower()] if scale else 1.0)
    if not math.isfinite(value):
        raise CoilError(f"not a finite number: {text!r}")
    return value


def _positive(value, what: str) -> float:
    value = parse_value(value) if isinstance(value, str) else float(value)
    if not (math.isfinite(value) and value > 0):
        raise CoilError(f"{what} must be positive and finite, not {value}")
    return value


# ---------------------------------------------------------------------------
# The network

def y11(f, l, rs):
    """Input admittance at ``a`` with ``b`` and ``gnd`` grounded (siemens).

    ``f`` in Hz (scalar or array), ``l`` in H, ``rs`` in ohm.
    """
    l = _positive(l, "inductance")
    rs = float(rs)
    if not (math.isfinite(rs) and rs >= 0):
        raise CoilError(f"series resistance must be >= 0, not {rs}")
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise CoilError("frequency must be positive and finite")
    w = 2.0 * np.pi * f
    cox = COX_PER_HENRY * l
    y_a = 1.0 / (R_OXIDE + 1.0 / (1j * w * cox / 4.0))
    y_m = 1.0 / (R_OXIDE + 1.0 / (1j * w * cox / 2.0))
    z_half = rs / 2.0 + 1j * w * l / 2.0
    z_m = 1.0 / (y_m + 1.0 / z_half)  # node m to ground: shunt || second half
    return y_a + 1.0 / (z_half + z_m)


def quality(f, l, rs):
    """One-port Q = -Im(Y11) / Re(Y11) with ``b`` grounded."""
    y = y11(f, l, rs)
    return -y.imag / y.real


def self_resonance(l, rs, f_from: float = F_DESIGN, f_max: float = 1e12,
                   step: float = 0.1e9) -> float | None:
    """Lowest frequency above ``f_from`` where Im(Y11) crosses zero, in Hz;
    None when there is no crossing up to ``f_max``."""
    if not (0 < f_from < f_max):
        raise CoilError("need 0 < f_from < f_max")
    grid = np.arange(f_from, f_max + step, step)
    im = y11(grid, l, rs).imag
    sign = np.sign(im)
    change = np.nonzero(sign[1:] * sign[:-1] <= 0)[0]
    if len(change) == 0:
        return None
    i = int(change[0])
    if im[i] == 0.0:
        return float(grid[i])
    return float(brentq(lambda x: float(y11(x, l, rs).imag), grid[i],
                        grid[i + 1], xtol=1e3, rtol=1e-12))


def series_resistance(l, q: float = Q_TARGET, f: float = F_DESIGN) -> float:
    """Series resistance rs (ohm) that gives the whole model Q = ``q`` at
    ``f``.  ``l`` in H or as a SPICE number (``"45p"``).

    Fails when even rs = 0 gives a Q below ``q`` (the oxide loss alone is
    too large) or the coil is not inductive at ``f``.
    """
    l = _positive(l, "inductance")
    q = _positive(q, "Q")
    f = _positive(f, "frequency")
    q_lossless = float(quality(f, l, 0.0))
    if not q_lossless > q:
        raise CoilError(
            f"l = {l:.4g} H cannot reach Q = {q:g} at {f / 1e9:g} GHz: with "
            f"rs = 0 the model's Q is {q_lossless:.4g}"
        )
    hi = 2.0 * math.pi * f * l / q  # Q of the bare series R-L
    for _ in range(60):
        if float(quality(f, l, hi)) < q:
            break
        hi *= 2.0
    else:
        raise CoilError(f"no series resistance brackets Q = {q:g}")
    rs = float(brentq(lambda r: float(quality(f, l, r)) - q, 0.0, hi,
                      xtol=1e-12, rtol=1e-12))
    if abs(float(quality(f, l, rs)) - q) > 1e-6 * q:
        raise CoilError(f"solver did not converge for l = {l:.4g} H")
    return rs


# ---------------------------------------------------------------------------
# Coil instances in a netlist

@dataclass(frozen=True)
class CoilInstance:
    name: str
    l: float
    rs: float
    line: int


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """Netlist lines with comments removed and '+' continuations joined."""
    out: list[tuple[int, str]] = []
    in_control = False
    for no, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$|//", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not out:
                raise CoilError(f"line {no}: continuation without a line")
            prev_no, prev = out[-1]
            out[-1] = (prev_no, prev + " " + line[1:].strip())
        elif line:
            out.append((no, line))
    return out


def instances(text: str, subckt: str = SUBCKT) -> list[CoilInstance]:
    """Every ``x...`` instance of ``subckt`` in a netlist, with its l and rs.

    Both ``l=`` and ``rs=`` must be given on the line as SPICE numbers
    (case-insensitive); a missing or unparsable value raises CoilError.
    """
    found = []
    for no, line in _logical_lines(text):
        if not line[:1].lower() == "x":
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = [t for t in line.split() if t.lower() != "params:"]
        plain = [t for t in tokens if "=" not in t]
        if len(plain) < 2 or plain[-1].lower() != subckt.lower():
            continue
        params: dict[str, str] = {}
        for token in tokens:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key.lower()] = value
        values = {}
        for key in ("l", "rs"):
            if key not in params:
                raise CoilError(f"line {no}: {tokens[0]} has no {key}= value")
            try:
                values[key] = parse_value(params[key])
            except CoilError as exc:
                raise CoilError(f"line {no}: {tokens[0]} {key}=: {exc}") from None
        found.append(CoilInstance(tokens[0], values["l"], values["rs"], no))
    return found


def read_instances(path: str | Path, subckt: str = SUBCKT) -> list[CoilInstance]:
    """:func:`instances` of a netlist file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as exc:
        raise CoilError(f"{path}: cannot read: {exc.strerror or exc}") from exc
    return instances(text, subckt)


# ---------------------------------------------------------------------------

def main(argv: Sequence[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if not args or any(a.startswith("-") for a in args):
        print("usage: python3 -m vband.coil L [L...]   (e.g. 45p 120p)",
              file=sys.stderr)
        return 2
    lines = []
    try:
        for text in args:
            l = parse_value(text)
            if not L_RANGE[0] <= l <= L_RANGE[1]:
                raise CoilError(f"{text} = {l:.4g} H is outside "
                                f"{L_RANGE[0]:g} .. {L_RANGE[1]:g} H")
            rs = series_resistance(l)
            lines.append(f"l={text} rs={rs:.5g}")
    except CoilError as exc:
        print(f"vband.coil: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
