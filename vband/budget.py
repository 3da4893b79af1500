from __future__ import annotations

import math
import re
from dataclasses import dataclass


class BudgetError(ValueError):
    pass


# the group of every noise source, in the order of the record
GROUPS = ("source", "Q1", "Q2a", "Q2b", "Qs", "Q3", "Q4", "mirror and diodes",
          "Lesd", "Lb", "Le", "Lc1", "Lm", "Lc2", "rsh1", "rsh2", "damping", "base feeds",
          "dividers", "other resistors", "MIM caps", "MOSFETs", "testbench")

HBTS = {
    "xs1_xq1": "Q1", "xs1_xq2a": "Q2a", "xs1_xq2b": "Q2b", "xs1_xqs": "Qs",
    "xs2_xq3": "Q3", "xs2_xq4": "Q4",
    "xbias_xq5": "Q5", "xbias_xq6": "Q6", "xs1_xqd1": "qd1", "xs2_xqd2": "qd2",
    "xgain_xqdg": "qdg",
}
MIRROR = ("Q5", "Q6", "qd1", "qd2", "qdg")

COILS = {"xlesd": "Lesd", "xlb": "Lb", "xle": "Le", "xlc1": "Lc1", "xlm": "Lm", "xlc2": "Lc2"}

BENCH = {"rsrc": "source", "rsup": "testbench", "riref": "testbench", "ren": "testbench",
         "rgain": "testbench"}

# every resistor of the core by its schematic name, model and the two nets of
# its series chain, as the flat netlist names them
RESISTORS = {
    "rsh1": ("rppd", "c2", "vs1"),
    "rsh2": ("rppd", "c4", "vs2"),
    "rd1": ("rppd", "xs1_cas1", "xs1_casd1"),
    "rdh": ("rppd", "casbd_hg", "xs1_casb_hg"),
    "rdl": ("rppd", "casbd_lg", "xs1_casb_lg"),
    "rd2": ("rppd", "xs2_cas2", "xs2_casd2"),
    "rb1": ("rhigh", "b1", "vb1"),
    "rb2": ("rhigh", "b3", "vb2"),
    "rb5": ("rhigh", "vb1", "xbias_b5"),
    "rb6": ("rhigh", "vb2", "xbias_b6"),
    "rt1": ("rppd", "vcc", "xs1_casd1"),
    "rl1": ("rppd", "xs1_casd1", "xs1_dio1"),
    "rt2": ("rppd", "vcc", "xs2_casd2"),
    "rl2": ("rppd", "xs2_casd2", "xs2_dio2"),
    "rtg": ("rppd", "vcc", "xgain_rail"),
    "rlg": ("rppd", "xgain_park", "xgain_rail"),
    "rs1": ("rppd", "vcc", "vs1"),
    "rs2": ("rppd", "vcc", "vs2"),
    "rdump": ("rppd", "vcc", "xs1_vdump"),
    "re5": ("rppd", "gnd", "xbias_e5"),
    "rk1": ("rhigh", "vb1", "vcc"),
    "rk2": ("rhigh", "vb2", "vcc"),
    "rpd": ("rhigh", "en", "gnd"),
    "rpu": ("rhigh", "gain", "vcc"),
}
RESISTOR_GROUPS = {
    "rsh1": "rsh1", "rsh2": "rsh2",
    "rd1": "damping", "rdh": "damping", "rdl": "damping", "rd2": "damping",
    "rb1": "base feeds", "rb2": "base feeds", "rb5": "base feeds", "rb6": "base feeds",
    "rt1": "dividers", "rl1": "dividers", "rt2": "dividers", "rl2": "dividers",
    "rtg": "dividers", "rlg": "dividers",
}
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")

# the extraction ties every floating net to ground through this much or more
FLOATING_TIE = 1e12

SHARE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Element:
    name: str
    model: str
    nets: tuple[str, ...]
    value: float | None = None


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise BudgetError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def _number(text: str) -> float | None:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        return None
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    try:
        return float(match.group(1)) * scale
    except ValueError:
        return None


# every leaf element below the top cell, named by its instance path joined
# with "_" and wired to nets named the same way, as Magic's flat netlist
# names them, so that the schematic and the extracted core read alike
def elements(text: str, top: str = "lna_core") -> tuple[list[str], dict[str, Element]]:
    cells: dict[str, dict] = {}
    current = None
    for line in _joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BudgetError(f"cannot read {line!r}")
            current = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                       "lines": []}
            cells[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["lines"].append([word.lower() for word in words])
    if top not in cells:
        raise BudgetError(f"no .subckt {top}")

    found: dict[str, Element] = {}

    def walk(cell: str, path: list[str], nets: dict[str, str]) -> None:
        def net(word: str) -> str:
            if word in nets:
                return nets[word]
            return word if word == "0" else "_".join(path + [word])

        for words in cells[cell]["lines"]:
            name = "_".join(path + [words[0]])
            plain = [word for word in words[1:] if "=" not in word]
            if words[0][0] == "x":
                if len(plain) < 2:
                    raise BudgetError(f"cannot read {' '.join(words)!r}")
                model, pins = plain[-1], plain[:-1]
                if model in cells:
                    ports = cells[model]["ports"]
                    if len(ports) != len(pins):
                        raise BudgetError(f"{words[0]} wires {len(pins)} nets to {len(ports)} "
                                          f"ports of {model}")
                    walk(model, path + [words[0]], dict(zip(ports, map(net, pins))))
                    continue
                found[name] = Element(name, model, tuple(map(net, pins)))
            elif words[0][0] in "rcl":
                if len(plain) < 3:
                    raise BudgetError(f"cannot read {' '.join(words)!r}")
                found[name] = Element(name, words[0][0], (net(plain[0]), net(plain[1])),
                                      _number(plain[2]))
            else:
                found[name] = Element(name, words[0][0], tuple(map(net, plain)))

    walk(top, [], {port: port for port in cells[top]["ports"]})
    return cells[top]["ports"], found


# the route inductors of the routed core join a pin to the net it was cut from
def _joins(found: dict[str, Element]) -> dict[str, str]:
    joined: dict[str, str] = {}
    for element in found.values():
        if element.model == "l" and element.name.startswith("lroute_"):
            joined[element.nets[1]] = element.nets[0]

    def root(net: str) -> str:
        seen = set()
        while net in joined and net not in seen:
            seen.add(net)
            net = joined[net]
        return net

    return {net: root(net) for net in joined}


# each resistor's ends through series chains of its own model, over inner
# nets that touch nothing else but parasitic caps and floating-net ties
def chains(ports: list[str], found: dict[str, Element]) -> dict[str, tuple[str, ...]]:
    touching: dict[str, list[Element]] = {}
    for element in found.values():
        if element.model in ("c", "l") or _tie(element):
            continue
        for net in set(element.nets):
            touching.setdefault(net, []).append(element)

    def resistor(element: Element) -> bool:
        return element.model in RESISTOR_MODELS

    def inner(net: str, model: str) -> bool:
        around = touching.get(net, [])
        return (net not in ports and len(around) == 2
                and all(resistor(element) and element.model == model for element in around))

    ends: dict[str, tuple[str, ...]] = {}
    for element in found.values():
        if not resistor(element):
            continue
        if len(element.nets) < 2:
            raise BudgetError(f"{element.name} ({element.model}) has fewer than two nets")
        outer = []
        for start in element.nets[:2]:
            net, previous, seen = start, element, {element.name}
            while inner(net, element.model):
                following = next(item for item in touching[net] if item is not previous)
                if following.name in seen:
                    raise BudgetError(f"{element.name} lies on a loop of resistors")
                seen.add(following.name)
                previous = following
                net = next((other for other in following.nets[:2] if other != net), net)
            outer.append(net)
        ends[element.name] = tuple(sorted(outer))
    return ends


def _tie(element: Element) -> bool:
    return (element.model == "r" and element.value is not None
            and element.value >= FLOATING_TIE)


# the rules that place every noise source of one netlist in its group
class Core:
    def __init__(self, text: str, top: str = "lna_core"):
        self.ports, self.found = elements(text, top)
        joins = _joins(self.found)
        self.ends = {name: tuple(sorted(joins.get(net, net) for net in nets))
                     for name, nets in chains(self.ports, self.found).items()}
        self.bases = {joins.get(element.nets[1], element.nets[1])
                      for element in self.found.values()
                      if element.model == "npn13g2" and len(element.nets) >= 2}
        self.known = {(model, *sorted(nets)): name for name, (model, *nets) in RESISTORS.items()}

    def element(self, path: list[str]) -> Element:
        for count in range(len(path), 0, -1):
            name = "_".join(path[:count])
            if name in self.found:
                return self.found[name]
        raise BudgetError(f"no element of the core is named {'.'.join(path)}")

    # (group, member, instance) of one element of the core
    def member(self, element: Element) -> tuple[str, str, str]:
        if element.model == "npn13g2":
            if element.name not in HBTS:
                raise BudgetError(f"no group for the npn13G2 {element.name}")
            label = HBTS[element.name]
            return ("mirror and diodes" if label in MIRROR else label), label, element.name
        if element.model.startswith("sg13_"):
            return "MOSFETs", element.model, element.name
        if element.model == "cap_cmim":
            return "MIM caps", "cap_cmim", element.name
        if element.model in RESISTOR_MODELS:
            ends = self.ends[element.name]
            name = self.known.get((element.model, *ends))
            if name is not None:
                return RESISTOR_GROUPS.get(name, "other resistors"), name, element.name
            if element.model == "rhigh" and any(net in self.bases for net in ends):
                return "base feeds", f"rhigh {' to '.join(ends)}", element.name
            raise BudgetError(f"no rule places the {element.model} {element.name} between "
                              f"{' and '.join(ends)}")
        if _tie(element):
            return "other resistors", "floating-net ties", element.name
        raise BudgetError(f"no rule places {element.name} ({element.model})")

    # (group, member, instance) of one noise source as ngspice names it
    # (q.xcore.xs1_xq1.qnpn13g2, n.xcore.x4.nr1, r.xcoils.xlb.r1, rsrc)
    def place(self, source: str) -> tuple[str, str, str]:
        parts = source.lower().split(".")
        if len(parts) == 1:
            if parts[0] not in BENCH:
                raise BudgetError(f"no rule places the testbench source {source}")
            return BENCH[parts[0]], parts[0], parts[0]
        if len(parts) < 3:
            raise BudgetError(f"cannot read the noise source {source!r}")
        scope, path = parts[1], parts[2:]
        if scope == "xcoils":
            if path[0] not in COILS:
                raise BudgetError(f"no coil {path[0]} for the noise source {source}")
            return COILS[path[0]], path[0], ".".join(path[1:])
        if scope == "xcore":
            return self.member(self.element(path))
        raise BudgetError(f"no rule places the noise source {source}")


_LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)$")


# the "name = value" lines that print all writes between two echoed markers
def printed(text: str, begin: str, end: str) -> list[tuple[str, float]]:
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise BudgetError(f"the output has no single block between {begin!r} and {end!r}")
    found = []
    for line in lines[starts[0] + 1:stops[0]]:
        if not line.strip():
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise BudgetError(f"cannot read {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"cannot read the value in {line!r}")
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{match.group(1)} is {match.group(2)}")
        found.append((match.group(1), value))
    if not found:
        raise BudgetError(f"nothing was printed between {begin!r} and {end!r}")
    return found


# the output noise power of every source (V^2/Hz) and the total. ngspice
# prints each device's output noise and each of its parts as a density in
# V/sqrt(Hz); the parts carry the device's name and a suffix and are left out.
def sources(values: list[tuple[str, float]]) -> tuple[dict[str, float], float]:
    names = {}
    for name, value in values:
        names.setdefault(name, []).append(value)
    if "onoise_spectrum" not in names:
        raise BudgetError("no onoise_spectrum")
    if len(names["onoise_spectrum"]) != 1:
        raise BudgetError("onoise_spectrum is printed more than once")
    total = names["onoise_spectrum"][0] ** 2
    if not total > 0:
        raise BudgetError("the total output noise is zero")

    devices = sorted(name for name in names
                     if name.startswith("onoise_") and name != "onoise_spectrum")
    whole = set(devices)
    found = {}
    for name in devices:
        stem = name
        while "_" in stem[len("onoise_"):]:
            stem = stem.rsplit("_", 1)[0]
            if stem in whole:
                break
        else:
            if len(names[name]) != 1:
                raise BudgetError(f"{name} is printed more than once")
            found[name[len("onoise_"):]] = names[name][0] ** 2
    if not found:
        raise BudgetError("no device noise was printed")
    return found, total


# the share of the total output noise of every group and of every member of
# a group, after checking that the sources add up to the total; members maps
# each group to its members and their instances
def shares(powers: dict[str, float], total: float, place) -> tuple[dict, dict, dict]:
    grouped = {group: 0.0 for group in GROUPS}
    members: dict[str, dict[str, set[str]]] = {group: {} for group in GROUPS}
    parts: dict[tuple[str, str], float] = {}
    for source, power in sorted(powers.items()):
        if not (math.isfinite(power) and power >= 0):
            raise BudgetError(f"{source} has the noise power {power}")
        group, member, instance = place(source)
        if group not in grouped:
            raise BudgetError(f"{source} is placed in {group!r}, which is no group")
        grouped[group] += power
        members[group].setdefault(member, set()).add(instance)
        parts[(group, member)] = parts.get((group, member), 0.0) + power
    if not (math.isfinite(total) and total > 0):
        raise BudgetError(f"the total output noise is {total}")
    whole = sum(grouped.values())
    if abs(whole / total - 1) > SHARE_TOLERANCE:
        raise BudgetError(f"the sources add up to {whole / total:.4f} times the total, "
                          f"outside {SHARE_TOLERANCE:.0%}")
    empty = [group for group in GROUPS if not members[group]]
    if empty:
        raise BudgetError(f"no noise source in {', '.join(empty)}")
    return ({group: value / total for group, value in grouped.items()}, members,
            {key: value / total for key, value in parts.items()})


# the groups with the largest shares, largest first, ties in the record's order
def largest(found: dict[str, float], count: int = 3) -> list[tuple[str, float]]:
    if count < 1:
        raise BudgetError(f"count {count} is less than 1")
    for group, share in found.items():
        if not math.isfinite(share):
            raise BudgetError(f"{group} has the share {share}")
    order = {group: index for index, group in enumerate(GROUPS)}
    ranked = sorted(found.items(), key=lambda item: (-item[1], order.get(item[0], len(order))))
    return ranked[:count]


def _key(text: str) -> list:
    return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", text)]


# the members of a group in one line; a member with more instances than
# longest gives their count
def listed(members: dict[str, set[str]], longest: int | None = None) -> str:
    found = []
    for member in sorted(members, key=_key):
        instances = sorted(members[member], key=_key)
        if instances == [member]:
            found.append(member)
        elif longest is not None and len(instances) > longest:
            found.append(f"{member} ({len(instances)} instances)")
        else:
            found.append(f"{member} ({', '.join(instances)})")
    return ", ".join(found)
