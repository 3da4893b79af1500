from __future__ import annotations

import cmath
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

COLUMNS = ("block", "corner", "gain_db", "nf_db")
Z0 = 50.0
T0 = 290.0


class FriisError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    gain_db: float
    nf_db: float


@dataclass(frozen=True)
class Row:
    name: str
    gain_db: float
    nf_db: float
    cum_gain_db: float
    cum_nf_db: float


@dataclass(frozen=True)
class Cascade:
    gain_db: float
    nf_db: float
    rows: tuple[Row, ...]


@dataclass(frozen=True)
class TwoPort:
    name: str
    s: tuple[tuple[complex, complex], tuple[complex, complex]]
    nfmin_db: float
    rn: float
    gamma_opt: complex


def _block(item) -> Block:
    if isinstance(item, Block):
        block = item
    else:
        try:
            name, gain_db, nf_db = item
        except (TypeError, ValueError):
            raise FriisError(f"a block is (name, gain_db, nf_db), not {item!r}") from None
        block = Block(str(name), float(gain_db), float(nf_db))
    if not (math.isfinite(block.gain_db) and math.isfinite(block.nf_db)):
        raise FriisError(f"block {block.name!r}: gain and noise figure must be finite")
    if block.nf_db < 0:
        raise FriisError(f"block {block.name!r}: noise figure {block.nf_db} dB "
                         f"is below 0 dB")
    return block


def cascade(blocks: Iterable) -> Cascade:
    chain = [_block(b) for b in blocks]
    if not chain:
        raise FriisError("no blocks to cascade")
    gain = 1.0
    factor = 1.0
    rows = []
    for i, block in enumerate(chain):
        f_i = 10.0 ** (block.nf_db / 10.0)
        factor = f_i if i == 0 else factor + (f_i - 1.0) / gain
        gain *= 10.0 ** (block.gain_db / 10.0)
        rows.append(Row(block.name, block.gain_db, block.nf_db,
                        10.0 * math.log10(gain), 10.0 * math.log10(factor)))
    return Cascade(rows[-1].cum_gain_db, rows[-1].cum_nf_db, tuple(rows))


def _two_port(item: TwoPort) -> TwoPort:
    try:
        (s11, s12), (s21, s22) = item.s
        s = ((complex(s11), complex(s12)), (complex(s21), complex(s22)))
    except (TypeError, ValueError):
        raise FriisError(f"two-port {item.name!r}: S must be a 2x2 matrix") from None
    values = [*s[0], *s[1], item.gamma_opt]
    if not all(cmath.isfinite(v) for v in values):
        raise FriisError(f"two-port {item.name!r}: S and gamma_opt must be finite")
    if not (math.isfinite(item.nfmin_db) and math.isfinite(item.rn)):
        raise FriisError(f"two-port {item.name!r}: nfmin and rn must be finite")
    if item.nfmin_db < 0 or item.rn < 0:
        raise FriisError(f"two-port {item.name!r}: nfmin {item.nfmin_db} dB and "
                         f"rn {item.rn} ohm must not be negative")
    if not abs(item.gamma_opt) < 1:
        raise FriisError(f"two-port {item.name!r}: |gamma_opt| = "
                         f"{abs(item.gamma_opt):.6g} is not below 1")
    return TwoPort(item.name, s, float(item.nfmin_db), float(item.rn),
                   complex(item.gamma_opt))


def noise_factor(two_port: TwoPort, gamma_source: complex, z0: float = Z0) -> float:
    two_port = _two_port(two_port)
    if not abs(gamma_source) < 1:
        raise FriisError(f"two-port {two_port.name!r}: source reflection "
                         f"|{gamma_source:.6g}| is not below 1")
    fmin = 10.0 ** (two_port.nfmin_db / 10.0)
    distance = abs(gamma_source - two_port.gamma_opt) ** 2
    scale = (1.0 - abs(gamma_source) ** 2) * abs(1.0 + two_port.gamma_opt) ** 2
    return fmin + 4.0 * two_port.rn / z0 * distance / scale


def output_reflection(s, gamma_source: complex) -> complex:
    (s11, s12), (s21, s22) = s
    return s22 + s12 * s21 * gamma_source / (1.0 - s11 * gamma_source)


def available_gain(s, gamma_source: complex) -> float:
    (s11, _), (s21, _) = s
    gamma_out = output_reflection(s, gamma_source)
    if not abs(gamma_out) < 1:
        raise FriisError(f"output reflection |{gamma_out:.6g}| is not below 1, "
                         f"so the available gain is not defined")
    return (abs(s21) ** 2 * (1.0 - abs(gamma_source) ** 2)
            / (abs(1.0 - s11 * gamma_source) ** 2 * (1.0 - abs(gamma_out) ** 2)))


def cascade_two_ports(two_ports: Iterable[TwoPort], z0: float = Z0) -> Cascade:
    chain = [_two_port(t) for t in two_ports]
    if not chain:
        raise FriisError("no blocks to cascade")

    # each block sees the output reflection of the chain before it
    gamma_source = 0j
    blocks = []
    for two_port in chain:
        factor = noise_factor(two_port, gamma_source, z0)
        try:
            gain = available_gain(two_port.s, gamma_source)
        except FriisError as exc:
            raise FriisError(f"two-port {two_port.name!r}: {exc}") from None
        if not (math.isfinite(gain) and gain > 0):
            raise FriisError(f"two-port {two_port.name!r}: available gain {gain} "
                             f"is not positive")
        blocks.append(Block(two_port.name, 10.0 * math.log10(gain),
                            10.0 * math.log10(factor)))
        gamma_source = output_reflection(two_port.s, gamma_source)
    return cascade(blocks)


def _kelvin(temp_c: float) -> float:
    kelvin = float(temp_c) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise FriisError(f"temperature {temp_c} C is not a physical value")
    return kelvin


def nf_at_t0(nf_db: float, temp_c: float) -> float:
    if not math.isfinite(nf_db):
        raise FriisError(f"noise figure {nf_db} dB is not finite")
    ratio = _kelvin(temp_c) / T0
    return 10.0 * math.log10(1.0 + (10.0 ** (nf_db / 10.0) - 1.0) * ratio)


def two_port_at_t0(two_port: TwoPort, temp_c: float) -> TwoPort:
    two_port = _two_port(two_port)
    ratio = _kelvin(temp_c) / T0
    return TwoPort(two_port.name, two_port.s, nf_at_t0(two_port.nfmin_db, temp_c),
                   two_port.rn * ratio, two_port.gamma_opt)


def read_csv(path: str | Path) -> dict[str, list[Block]]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8-sig")
    except OSError as exc:
        raise FriisError(f"{path}: cannot read: {exc.strerror or exc}") from exc
    reader = csv.DictReader(text.splitlines())
    fields = [f.strip().lower() for f in (reader.fieldnames or [])]
    missing = [c for c in COLUMNS if c not in fields]
    if missing:
        raise FriisError(f"{path}: missing column(s) {missing}; "
                         f"need {','.join(COLUMNS)}")
    reader.fieldnames = fields

    # corners in order of first appearance, blocks in row order
    corners: dict[str, list[Block]] = {}
    for line_no, row in enumerate(reader, start=2):
        if None in row or any(row.get(c) is None for c in COLUMNS):
            raise FriisError(f"{path}, line {line_no}: wrong number of cells")
        cells = {c: row[c].strip() for c in COLUMNS}
        if not all(cells.values()):
            raise FriisError(f"{path}, line {line_no}: empty cell")
        try:
            gain_db = float(cells["gain_db"])
            nf_db = float(cells["nf_db"])
        except ValueError:
            raise FriisError(f"{path}, line {line_no}: gain_db and nf_db "
                             f"must be numbers") from None
        try:
            block = _block((cells["block"], gain_db, nf_db))
        except FriisError as exc:
            raise FriisError(f"{path}, line {line_no}: {exc}") from None
        chain = corners.setdefault(cells["corner"], [])
        if any(b.name == block.name for b in chain):
            raise FriisError(f"{path}, line {line_no}: block {block.name!r} "
                             f"listed twice in corner {cells['corner']!r}")
        chain.append(block)
    if not corners:
        raise FriisError(f"{path}: no rows")
    return corners


def format_table(corner: str, result: Cascade) -> str:
    width = max([len("block")] + [len(r.name) for r in result.rows])
    head = (f"{'block':<{width}}  {'gain_db':>8}  {'nf_db':>8}  "
            f"{'cum_gain_db':>11}  {'cum_nf_db':>9}")
    lines = [f"corner {corner}", head, "-" * len(head)]
    for r in result.rows:
        lines.append(f"{r.name:<{width}}  {r.gain_db:8.3f}  {r.nf_db:8.3f}  "
                     f"{r.cum_gain_db:11.3f}  {r.cum_nf_db:9.3f}")
    lines.append(f"total: gain {result.gain_db:.3f} dB, "
                 f"noise figure {result.nf_db:.3f} dB")
    return "\n".join(lines)


def main(argv: Sequence[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 1 or args[0].startswith("-"):
        print("usage: python3 -m vband.friis FILE.csv "
              "(columns block,corner,gain_db,nf_db)", file=sys.stderr)
        return 2
    try:
        corners = read_csv(args[0])
        tables = [format_table(c, cascade(b)) for c, b in corners.items()]
    except FriisError as exc:
        print(f"vband.friis: error: {exc}", file=sys.stderr)
        return 1
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
