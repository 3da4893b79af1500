from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Iterator, Sequence

import numpy as np

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")

# nan and inf are read here and rejected later by the figures
_NUMBER = re.compile(
    r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)\Z",
    re.IGNORECASE,
)


class RawFileError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    index: int
    name: str
    type: str
    params: tuple[str, ...] = ()


@dataclass
class Plot:
    title: str
    plotname: str
    flags: tuple[str, ...]
    variables: list[Variable]
    data: dict[str, np.ndarray]
    header: dict[str, str] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def n_points(self) -> int:
        return int(self.header["no. points"])

    @property
    def names(self) -> list[str]:
        return [v.name for v in self.variables]

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.variables[0].name]

    def _lookup(self, name: str) -> str | None:
        wanted = name.lower()
        hits = [v.name for v in self.variables if v.name.lower() == wanted]
        if len(hits) > 1:
            raise RawFileError(
                f"plot {self.plotname!r}: vector name {name!r} is ambiguous "
                f"(matches {hits})"
            )
        return hits[0] if hits else None

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and self._lookup(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._lookup(name)
        if key is None:
            raise KeyError(
                f"plot {self.plotname!r} has no vector {name!r} "
                f"(it has {self.names})"
            )
        return self.data[key]

    def vector(self, *names: str) -> np.ndarray:
        for name in names:
            key = self._lookup(name)
            if key is not None:
                return self.data[key]
        raise KeyError(
            f"plot {self.plotname!r} has none of the vectors {list(names)} "
            f"(it has {self.names})"
        )


@dataclass
class RawFile:
    path: str
    plots: list[Plot]

    def __iter__(self) -> Iterator[Plot]:
        return iter(self.plots)

    def __len__(self) -> int:
        return len(self.plots)

    def __getitem__(self, index: int) -> Plot:
        return self.plots[index]

    def plot(self, plotname: str | None = None,
             vectors: Sequence[str] = ()) -> Plot:
        hits = [
            p for p in self.plots
            if (plotname is None or plotname.lower() in p.plotname.lower())
            and all(v in p for v in vectors)
        ]
        what = []
        if plotname is not None:
            what.append(f"named like {plotname!r}")
        if vectors:
            what.append(f"with vectors {list(vectors)}")
        desc = " ".join(what) or "at all"
        if not hits:
            have = [(p.plotname, p.names) for p in self.plots]
            raise RawFileError(f"{self.path}: no plot {desc}; plots: {have}")
        # a second match can be an older run appended to the file, which must
        # not be read silently
        if len(hits) > 1:
            raise RawFileError(
                f"{self.path}: {len(hits)} plots {desc}; expected exactly one"
            )
        return hits[0]


def read(path: str | Path) -> RawFile:
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read: {exc.strerror or exc}") from exc
    return parse(blob, name=str(path))


def parse(blob: bytes, name: str = "<raw>") -> RawFile:
    reader = _Reader(blob, name)
    plots = []
    while True:
        reader.skip_blank_lines()
        if reader.at_end():
            break
        plots.append(reader.read_plot())
    if not plots:
        raise RawFileError(f"{name}: empty file, no plot")
    return RawFile(path=name, plots=plots)


class _Reader:
    def __init__(self, blob: bytes, name: str) -> None:
        self.blob = blob
        self.name = name
        self.pos = 0
        self.line_no = 0

        # a last line without a line feed marks a truncated file
        self.terminated = True

    def at_end(self) -> bool:
        return self.pos >= len(self.blob)

    def error(self, message: str) -> RawFileError:
        return RawFileError(f"{self.name}, line {self.line_no}: {message}")

    def peek_line(self) -> str | None:
        if self.at_end():
            return None
        end = self.blob.find(b"\n", self.pos)
        if end < 0:
            end = len(self.blob)
        return self.blob[self.pos:end].decode("latin-1").rstrip("\r")

    def next_line(self) -> str | None:
        if self.at_end():
            return None
        end = self.blob.find(b"\n", self.pos)
        if end < 0:
            end = len(self.blob)
            nxt = end
        else:
            nxt = end + 1
        line = self.blob[self.pos:end].decode("latin-1").rstrip("\r")
        self.terminated = end < len(self.blob)
        self.pos = nxt
        self.line_no += 1
        return line

    def skip_blank_lines(self) -> None:
        while True:
            line = self.peek_line()
            if line is None or line.strip():
                return
            self.next_line()

    def read_plot(self) -> Plot:
        header: dict[str, str] = {}
        variables: list[Variable] = []
        start_line = self.line_no + 1
        while True:
            line = self.next_line()
            if line is None:
                raise self.error(
                    f"file ends inside the header of the plot starting at "
                    f"line {start_line} (no 'Values:' or 'Binary:' line)"
                )
            if not self.terminated:
                raise self.error(
                    f"file ends inside the header, in the line {line!r}"
                )
            if not line.strip():
                continue
            if ":" not in line:
                raise self.error(f"garbled header line {line!r}")
            key, _, value = line.partition(":")
            key = key.strip().lower()
            value = value.strip()
            if key in ("values", "binary"):
                if value:
                    raise self.error(f"unexpected text after {key!r}: {value!r}")
                return self._finish_plot(header, variables, key == "binary",
                                         start_line)
            if key == "variables":
                variables = self._read_variables(header, value)
                continue
            if key in header and key != "option" and key != "command":
                raise self.error(f"header field {key!r} given twice")
            header[key] = value

    def _read_variables(self, header: dict[str, str], rest: str) -> list[Variable]:
        for req in ("no. variables",):
            if req not in header:
                raise self.error(f"'Variables:' before the {req!r} field")
        n_vars = _positive_int(header["no. variables"], "No. Variables", self)
        lines = [rest] if rest else []
        while len(lines) < n_vars:
            line = self.next_line()
            if line is None or not self.terminated:
                raise self.error(
                    f"file ends inside the header, in the variable list "
                    f"({len(lines)} of {n_vars} variables)"
                )
            lines.append(line)
        variables = []
        for i, line in enumerate(lines):
            parts = line.split()
            if len(parts) < 3:
                raise self.error(f"garbled variable line {line!r}")
            try:
                index = int(parts[0])
            except ValueError:
                raise self.error(f"garbled variable index in {line!r}") from None
            if index != i:
                raise self.error(f"variable {i} listed with index {index}")
            variables.append(Variable(index, parts[1], parts[2], tuple(parts[3:])))
        return variables

    def _finish_plot(self, header: dict[str, str], variables: list[Variable],
                     binary: bool, start_line: int) -> Plot:
        missing = [f for f in REQUIRED_FIELDS if f not in header]
        if missing:
            raise self.error(
                f"plot starting at line {start_line} misses header field(s) "
                f"{missing}"
            )
        if not variables:
            raise self.error(f"plot starting at line {start_line} has no "
                             f"'Variables:' list")
        n_vars = _positive_int(header["no. variables"], "No. Variables", self)
        n_points = _positive_int(header["no. points"], "No. Points", self)
        if len(variables) != n_vars:
            raise self.error(f"{len(variables)} variables listed, header "
                             f"says {n_vars}")
        flags = tuple(header["flags"].lower().split())
        if ("complex" in flags) == ("real" in flags):
            raise self.error(f"flags {header['flags']!r} say neither 'real' "
                             f"nor 'complex' (or both)")
        is_complex = "complex" in flags
        if binary:
            values = self._read_binary(n_vars, n_points, is_complex)
        else:
            values = self._read_ascii(n_vars, n_points, is_complex)
        data = {v.name: values[:, v.index].copy() for v in variables}
        return Plot(
            title=header["title"],
            plotname=header["plotname"],
            flags=flags,
            variables=variables,
            data=data,
            header=header,
        )

    def _read_binary(self, n_vars: int, n_points: int,
                     is_complex: bool) -> np.ndarray:
        width = 16 if is_complex else 8
        need = n_vars * n_points * width
        have = len(self.blob) - self.pos
        if have < need:
            raise self.error(
                f"truncated binary block: {have} bytes for {n_points} points "
                f"x {n_vars} variables, {need} bytes needed"
            )
        raw = np.frombuffer(self.blob, dtype="<f8", count=need // 8,
                            offset=self.pos)
        self.pos += need
        if is_complex:
            pairs = raw.reshape(n_points, n_vars, 2)
            return pairs[..., 0] + 1j * pairs[..., 1]
        return raw.reshape(n_points, n_vars).copy()

    def _read_ascii(self, n_vars: int, n_points: int,
                    is_complex: bool) -> np.ndarray:
        dtype = complex if is_complex else float
        out = np.empty((n_points, n_vars), dtype=dtype)
        for point in range(n_points):
            tokens: list[str] = []
            while len(tokens) < n_vars + 1:
                line = self.next_line()
                if line is None:
                    raise self.error(
                        f"truncated values: file ends in point {point} of "
                        f"{n_points} ({max(len(tokens) - 1, 0)} of {n_vars} "
                        f"values read)"
                    )
                parts = line.split()
                if parts and not self.terminated:
                    raise self.error(
                        f"truncated values: the file ends inside a line, in "
                        f"point {point} of {n_points} ({line!r})"
                    )
                if not parts:
                    if tokens:
                        raise self.error(
                            f"point {point} has {len(tokens) - 1} of {n_vars} "
                            f"values"
                        )
                    continue
                if not tokens and ":" in line and not _NUMBER.match(parts[0]):
                    raise self.error(
                        f"truncated values: a new header ({line!r}) after "
                        f"{point} of {n_points} points"
                    )
                tokens.extend(parts)
            if len(tokens) != n_vars + 1:
                raise self.error(f"point {point}: {len(tokens) - 1} values, "
                                 f"expected {n_vars}")
            try:
                index = int(tokens[0])
            except ValueError:
                raise self.error(f"garbled point index {tokens[0]!r}") from None
            if index != point:
                raise self.error(f"point {point} numbered {index}")
            for var, token in enumerate(tokens[1:]):
                out[point, var] = self._value(token, is_complex)
        # only blank lines or a new plot may follow
        self.skip_blank_lines()
        nxt = self.peek_line()
        if nxt is not None and not re.match(r"\s*title\s*:", nxt, re.I):
            raise self.error(
                f"more data than the header's {n_points} points, or garbage "
                f"after the values: {nxt!r}"
            )
        return out

    def _value(self, token: str, is_complex: bool) -> complex | float:
        if is_complex:
            re_im = token.split(",")
            if len(re_im) != 2:
                raise self.error(f"garbled complex value {token!r}")
            return complex(_float(re_im[0], self), _float(re_im[1], self))
        return _float(token, self)


def _float(token: str, reader: _Reader) -> float:
    if not _NUMBER.match(token):
        raise reader.error(f"garbled value {token!r}")
    return float(token)


def _positive_int(text: str, what: str, reader: _Reader) -> int:
    try:
        value = int(text)
    except ValueError:
        raise reader.error(f"garbled {what!r}: {text!r}") from None
    if value <= 0:
        raise reader.error(f"{what!r} is {value}; a plot needs at least one")
    return value


def main(argv: Iterable[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if not args:
        print("usage: python3 -m vband.rawfile FILE.raw...", file=sys.stderr)
        return 2
    status = 0
    for path in args:
        try:
            raw = read(path)
        except RawFileError as exc:
            print(f"error: {exc}", file=sys.stderr)
            status = 1
            continue
        for plot in raw:
            kind = "complex" if plot.is_complex else "real"
            print(f"{path}: {plot.plotname!r}, {kind}, {plot.n_points} points")
            for var in plot.variables:
                print(f"    {var.index:3d} {var.name} ({var.type})")
    return status


if __name__ == "__main__":
    sys.exit(main())
