from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

# the layout's own rule for every route, both sides, via stacks included
PH_PER_UM = 1.0

PINS = {"c": 0, "b": 1, "e": 2}
TWO_PINS = {"cap": ("cap_cmim",), "res": ("rppd", "rhigh", "rsil")}


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Route:
    name: str
    length_um: float
    place: tuple[str, ...]

    @property
    def inductance(self) -> float:
        return self.length_um * PH_PER_UM * 1e-12

    @property
    def simulated(self) -> bool:
        return self.place[0] in ("cap", "res", "pin")


_LINE = re.compile(r"^route (\S+) (\S+) um \(([^)]*)\)\s*(.*)$")


def _place(clause: str) -> tuple[str, ...]:
    words = clause.lower().split()
    if len(words) == 4 and words[0] == "at" and words[1] in ("cap", "res"):
        return (words[1], words[2], words[3])
    if len(words) == 3 and words[0] == "at" and words[2] in PINS:
        return ("pin", words[1], words[2])
    if len(words) == 3 and words[:2] == ["in", "coil"]:
        return ("coil", words[2])
    if len(words) == 3 and words[:2] == ["part", "of"]:
        return ("part", words[2])
    if words == ["dc"]:
        return ("dc",)
    raise RouteError(f"cannot read the place {clause!r}")


# every "route NAME LENGTH um (...) PLACE" line of the layout's log, each
# with one place: at cap NODE RETURN, at res NODE RETURN, at DEVICE c|b|e,
# in coil NAME, part of NAME or dc
def parse(text: str, name: str = "route log") -> list[Route]:
    found: dict[str, Route] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("route "):
            continue
        match = _LINE.match(line.rstrip())
        if not match:
            raise RouteError(f"{name}, line {number}: cannot read {line!r}")
        route_name, length, _, clause = match.groups()
        try:
            length_um = float(length)
        except ValueError:
            raise RouteError(f"{name}, line {number}: cannot read the length in {line!r}")
        if not (math.isfinite(length_um) and length_um >= 0):
            raise RouteError(f"{name}, line {number}: {length!r} is not a length")
        try:
            place = _place(clause)
        except RouteError as error:
            raise RouteError(f"{name}, line {number}: {error}")
        if route_name in found:
            raise RouteError(f"{name}, line {number}: route {route_name} is logged twice")
        found[route_name] = Route(route_name, length_um, place)
    if not found:
        raise RouteError(f"{name} has no route lines")
    for route in found.values():
        if route.place[0] == "part" and route.place[1] not in found:
            raise RouteError(f"{name}: {route.name} is part of {route.place[1]}, "
                             f"which is not logged")
    return list(found.values())


def read(path: str | Path) -> list[Route]:
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path} not found, run make layout")
    return parse(path.read_text(), str(path))


def simulated(routes: list[Route]) -> list[Route]:
    return [route for route in routes if route.simulated]


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise RouteError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _matches(words: list[str], place: tuple[str, ...]) -> int | None:
    lowered = [word.lower() for word in words]
    if not lowered or not lowered[0].startswith("x"):
        return None
    plain = [word for word in lowered[1:] if "=" not in word]
    if place[0] in TWO_PINS:
        models = [word for word in plain if word in TWO_PINS[place[0]]]
        if len(models) != 1:
            return None
        # a resistor's third pin is its body
        pins = plain[:plain.index(models[0])][:2]
        if len(pins) == 2 and sorted(pins) == sorted(place[1:]):
            return 1 + pins.index(place[1])
        return None
    if lowered[0] != place[1] or "npn13g2" not in plain:
        return None
    return 1 + PINS[place[2]]


# each simulated route becomes an inductor in series with its place, on a
# node of its own; scale multiplies every route (0 leaves the netlist alone).
# A place must be found exactly once, and hold one route only.
def insert(text: str, routes: list[Route], scale: float = 1.0,
           name: str = "netlist") -> str:
    wanted = simulated(routes)
    if not wanted:
        raise RouteError("no route has a place in the netlist")
    taken: dict[tuple[str, ...], str] = {}
    for route in wanted:
        key = route.place if route.place[0] == "pin" else (route.place[0], *sorted(route.place[1:]))
        if key in taken:
            raise RouteError(f"{route.name} and {taken[key]} share the place "
                             f"{' '.join(route.place)}")
        taken[key] = route.name
    if not (math.isfinite(scale) and scale >= 0):
        raise RouteError(f"scale {scale!r} is not a factor")

    lines = _joined(text)
    hits: dict[str, list[int]] = {route.name: [] for route in wanted}
    for number, line in enumerate(lines):
        words = line.split()
        for route in wanted:
            if _matches(words, route.place) is not None:
                hits[route.name].append(number)
    for route in wanted:
        found = hits[route.name]
        if not found:
            raise RouteError(f"{name}: route {route.name} finds no place "
                             f"({' '.join(route.place)})")
        if len(found) > 1:
            raise RouteError(f"{name}: route {route.name} finds its place "
                             f"({' '.join(route.place)}) on {len(found)} lines")
    if scale == 0:
        return "\n".join(lines) + "\n"

    existing = {word.lower() for line in lines for word in line.split()}
    before: dict[int, list[str]] = {}
    for route in wanted:
        number = hits[route.name][0]
        words = lines[number].split()
        index = _matches(words, route.place)
        node = words[index]
        inner = f"{node}_{route.name}".lower()
        if inner in existing:
            raise RouteError(f"{name}: the node {inner} exists already")
        existing.add(inner)
        words[index] = inner
        lines[number] = " ".join(words)
        before.setdefault(number, []).append(
            f"lroute_{route.name} {node} {inner} {route.inductance * scale:.6g}")
    out = []
    for number, line in enumerate(lines):
        out.extend(before.get(number, []))
        out.append(line)
    return "\n".join(out) + "\n"
