"""Cascade gain and noise figure of a chain of blocks (Friis' formula).

Each block is (name, gain_db, nf_db).  With linear gains G_i and noise
factors F_i the cascade has::

    G = G_1 G_2 ... G_n
    F = F_1 + (F_2 - 1) / G_1 + (F_3 - 1) / (G_1 G_2) + ...

``python3 -m vband.friis FILE.csv`` reads a CSV with the columns
block,corner,gain_db,nf_db (blocks in chain order) and prints a table per
corner with the cumulative gain and noise figure after each block.
"""

from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

__all__ = [
    "FriisError",
    "Block",
    "Row",
    "Cascade",
    "cascade",
    "read_csv",
    "format_table",
    "main",
]

COLUMNS = ("block", "corner", "gain_db", "nf_db")


class FriisError(ValueError):
    """A chain of blocks that cannot be cascaded."""


@dataclass(frozen=True)
class Block:
    name: str
    gain_db: float
    nf_db: float


@dataclass(frozen=True)
class Row:
    """One block and the cascade up to and including it."""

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
    """Total gain and noise figure of ``blocks`` in chain order."""
    chain = [_block(b) for b in blocks]
    if not chain:
        raise FriisError("no blocks to cascade")
    gain = 1.0  # linear gain before the current block
    factor = 1.0
    rows = []
    for i, block in enumerate(chain):
        f_i = 10.0 ** (block.nf_db / 10.0)
        factor = f_i if i == 0 else factor + (f_i - 1.0) / gain
        gain *= 10.0 ** (block.gain_db / 10.0)
        rows.append(Row(block.name, block.gain_db, block.nf_db,
                        10.0 * math.log10(gain), 10.0 * math.log10(factor)))
    return Cascade(rows[-1].cum_gain_db, rows[-1].cum_nf_db, tuple(rows))


def read_csv(path: str | Path) -> dict[str, list[Block]]:
    """Blocks per corner from a CSV with columns block,corner,gain_db,nf_db.

    Corners keep the order of their first appearance, blocks the order of
    the rows.  Fails on a missing column, an empty or non-numeric cell, or
    a block listed twice in one corner.
    """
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
    """Text table of one corner's cascade."""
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
