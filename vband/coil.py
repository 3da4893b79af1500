from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from scipy.optimize import brentq

COX_PER_HENRY = 0.03e-15 / 1e-12
R_OXIDE = 100.0
SUBCKT = "coil_2pi"

Q_TARGET = 12.0
F_DESIGN = 60e9
# the command line range catches a wrong scale suffix
L_RANGE = (0.1e-12, 100e-9)


class CoilError(ValueError):
    pass


# spice numbers
_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)\Z",
    re.IGNORECASE,
)


def parse_value(text: str) -> float:
    token = text.strip()
    match = _SPICE_NUMBER.match(token)
    if not match:
        raise CoilError(f"not a SPICE number: {text!r}")
    # letters after the scale are units and are ignored as in spice, but a
    # dangling exponent such as 1e would pass as one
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


def y11(f, l, rs):
    l = _positive(l, "inductance")
    rs = float(rs)
    if not (math.isfinite(rs) and rs >= 0):
        raise CoilError(f"series resistance must be >= 0, not {rs}")
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise CoilError("frequency must be positive and finite")

    # b is grounded, so its shunt branch is shorted and drops out
    w = 2.0 * np.pi * f
    cox = COX_PER_HENRY * l
    y_a = 1.0 / (R_OXIDE + 1.0 / (1j * w * cox / 4.0))
    y_m = 1.0 / (R_OXIDE + 1.0 / (1j * w * cox / 2.0))
    z_half = rs / 2.0 + 1j * w * l / 2.0
    z_m = 1.0 / (y_m + 1.0 / z_half)
    return y_a + 1.0 / (z_half + z_m)


def quality(f, l, rs):
    y = y11(f, l, rs)
    return -y.imag / y.real


def self_resonance(l, rs, f_from: float = F_DESIGN, f_max: float = 1e12,
                   step: float = 0.1e9) -> float | None:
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
    l = _positive(l, "inductance")
    q = _positive(q, "Q")
    f = _positive(f, "frequency")
    q_lossless = float(quality(f, l, 0.0))
    if not q_lossless > q:
        raise CoilError(
            f"l = {l:.4g} H cannot reach Q = {q:g} at {f / 1e9:g} GHz: with "
            f"rs = 0 the model's Q is {q_lossless:.4g}"
        )
    hi = 2.0 * math.pi * f * l / q  # rs of a bare series r-l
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


@dataclass(frozen=True)
class CoilInstance:
    name: str
    l: float
    rs: float
    line: int


def _logical_lines(text: str) -> list[tuple[int, str]]:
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

        # trailing comments and continuation lines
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
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as exc:
        raise CoilError(f"{path}: cannot read: {exc.strerror or exc}") from exc
    return instances(text, subckt)


# l in pH and the rs that holds the model's Q, as a coil's instance carries them
def values_text(l) -> str:
    l = _positive(l, "inductance")
    return f"l={l * 1e12:.6g}p rs={series_resistance(l):.5g}"


# a coil file with every coil at factor times its l, each with the rs that
# gives its new value the model's Q; every coil must stand on one line
def rescaled(text: str, factor: float, subckt: str = SUBCKT) -> str:
    factor = _positive(factor, "factor")
    lines = text.splitlines(keepends=True)
    found = instances(text, subckt)
    if not found:
        raise CoilError(f"no {subckt} instance")
    for coil in found:
        values = dict(word.split("=") for word in values_text(coil.l * factor).split())
        line = lines[coil.line - 1]
        for key, value in values.items():
            line, count = re.subn(rf"(?<=\s){key}\s*=\s*\S+", f"{key}={value}", line,
                                  flags=re.IGNORECASE)
            if count != 1:
                raise CoilError(f"line {coil.line}: {coil.name} has no single {key}= on its line")
        lines[coil.line - 1] = line
    return "".join(lines)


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
