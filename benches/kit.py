import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "lna_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"

TIMEOUT = 300
WORKERS = 3

ROUTES = ROOT / "build" / "layout" / "lna_core.log"


def crossing(hbt, passives, mos, vdd, temp):
    return {"hbt": f"hbt_{hbt}", "res": f"res_{passives}", "cap": f"cap_{passives}",
            "mos": f"mos_{mos}", "vdd": vdd, "temp": temp}


# the sign-off corners of signoff/corners.toml
CORNERS = {
    "tt": crossing("typ", "typ", "tt", 2.1, 27.0),
    "slow_cold": crossing("wcs", "wcs", "ss", 2.0, -20.0),
    "slow_hot": crossing("wcs", "wcs", "ss", 2.0, 85.0),
    "fast_cold": crossing("bcs", "bcs", "ff", 2.2, -20.0),
    "fast_hot": crossing("bcs", "bcs", "ff", 2.2, 85.0),
}

_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|aborted", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"{path} not found")
    return path


def setup(values):
    return (f".lib cornerHBT.lib {values['hbt']}\n"
            f".lib cornerRES.lib {values['res']}\n"
            f".lib cornerCAP.lib {values['cap']}\n"
            f".lib cornerMOShv.lib {values['mos']}\n"
            f".include sg13g2_bondpad.lib\n"
            f".temp {values['temp']:g}\n"
            f".param vdd={values['vdd']:g}\n")


def core(netlist=SCHEMATIC):
    if not netlist.is_file():
        raise BenchError(f"{netlist} not found, run make netlist or signoff extract")
    return f".include {netlist}\n"


# a bench's title and body, its design includes made absolute, because it runs
# in its own folder, and its control section replaced where one is given
def parts(bench, control=None):
    bench = Path(bench)
    if not bench.is_file():
        raise BenchError(f"bench {bench} not found")
    text = bench.read_text()
    text = re.sub(r"^\.include (design/\S+)", lambda match: f".include {ROOT / match.group(1)}",
                  text, flags=re.M)
    if control is not None:
        text, count = re.subn(r"^\.control\b.*", lambda match: control, text, flags=re.M | re.S)
        if count != 1:
            raise BenchError(f"{bench.name}: no .control section")

    # ngspice runs two threads unless told otherwise, which overloads the cores
    # when several runs go side by side
    if not re.search(r"^set num_threads=1$", text, flags=re.M):
        text, count = re.subn(r"^\.control\n", ".control\nset num_threads=1\n", text,
                              count=1, flags=re.M)
        if count != 1:
            raise BenchError(f"{bench.name}: no .control section")
    return text.split("\n", 1)


# a bench as the sign-off prepares it: title, corner, core netlist, then the body
def deck(bench, values, control=None, netlist=SCHEMATIC, extracted=False, mode=None):
    title, body = parts(bench, control)
    relative = re.search(r"^\.(include|lib)\s+([^/\s]\S*)", body, flags=re.M | re.I)
    if relative:
        raise BenchError(f"{Path(bench).name}: cannot place {relative.group(2)} in a run folder")
    body = flat(body) if extracted else nested(body)
    if mode is not None:
        body = gain(body, mode, Path(bench).name)
    return f"{title}\n{setup(values)}{core(netlist)}{body}"


# GAIN is driven from {gain_high*vdd}, and a low-gain run overrides the deck's
# own default after it, as a row with at = {gain_high = 0} does
GAINS = {"high": 1, "low": 0}


def gain(text, mode, name="deck"):
    if mode not in GAINS:
        raise BenchError(f"{name}: no gain mode {mode!r}, expected {' or '.join(GAINS)}")
    found = re.findall(r"^\.param gain_high=(\S+)\s*$", text, flags=re.M)
    if found != ["1"]:
        raise BenchError(f"{name}: expected one line .param gain_high=1, found "
                         f"{', '.join(found) or 'none'}")
    if GAINS[mode] == 1:
        return text
    return re.sub(r"^\.param gain_high=1\s*$", f".param gain_high=1\n.param gain_high={GAINS[mode]}",
                  text, flags=re.M)


# the recorded runs take the extracted core; --schematic runs them on the
# schematic instead, which no record may quote as the drawn core's
def options(description, corners, modes=tuple(GAINS), default=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--schematic", action="store_true",
                        help=f"simulate {SCHEMATIC.relative_to(ROOT)} instead of "
                             f"{EXTRACTED.relative_to(ROOT)}")
    parser.add_argument("--corners", type=names(corners), default=list(default or corners),
                        help=f"comma-separated subset of {','.join(corners)}")
    parser.add_argument("--modes", type=names(modes), default=list(modes),
                        help=f"comma-separated subset of {','.join(modes)}")
    parser.add_argument("--no-routes", action="store_true",
                        help="leave the drawn routes out of the extracted core")
    parser.add_argument("--workers", type=count, default=WORKERS,
                        help=f"ngspice runs side by side, {WORKERS} unless given")
    return parser


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of at least 1")
    return value


def names(allowed):
    def chosen(text):
        picked = [word for word in text.split(",") if word]
        unknown = [word for word in picked if word not in allowed]
        if unknown or not picked:
            raise argparse.ArgumentTypeError(f"expected names from {','.join(allowed)}, "
                                             f"got {text!r}")
        return [word for word in allowed if word in picked]
    return chosen


# an extracted core from before the gain step has no gain port and is refused.
# The extracted core gets every logged route of the drawing in series at its
# place (ROUTED); --no-routes leaves them out, which no record may quote as
# the drawn core's.
def netlist(arguments):
    path, extracted = (SCHEMATIC, False) if arguments.schematic else (EXTRACTED, True)
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} not found, run "
                         f"{'make netlist' if arguments.schematic else 'make extract'}")
    ports = subcircuits(path.read_text(), str(path.relative_to(ROOT))).get("lna_core", {})
    if "gain" not in ports.get("ports", []):
        raise BenchError(f"{path.relative_to(ROOT)} has no .subckt lna_core with a gain port")
    if extracted and not getattr(arguments, "no_routes", False):
        ROUTED.parent.mkdir(parents=True, exist_ok=True)
        ROUTED.write_text(with_routes(path.read_text(), name=str(path.relative_to(ROOT))))
        path = ROUTED
    return path, extracted


# the extracted core with its drawn routes in series, as the records take it
ROUTED = ROOT / "build" / "routed" / "lna_core.spice"


# the netlist as a record names it
def described(path):
    if path == ROUTED:
        return f"extracted core with its logged routes in series ({path.relative_to(ROOT)})"
    if path == EXTRACTED:
        return f"extracted core without its routes ({path.relative_to(ROOT)})"
    return f"schematic netlist ({path.relative_to(ROOT)})"


def drawn_routes():
    from vband import routes

    try:
        return routes.read(ROUTES)
    except routes.RouteError as error:
        raise BenchError(str(error))


def with_routes(text, found=None, scale=1.0, name="netlist"):
    from vband import routes

    found = drawn_routes() if found is None else found
    try:
        return routes.insert(text, found, scale, name)
    except routes.RouteError as error:
        raise BenchError(str(error))


# the extracted core is flat, so a deck run by hand probes xcore.xs1_c1 where
# the schematic has xcore.xs1.c1 (signoff renames these itself)
def flat(text, top="xcore"):
    def joined(match):
        head, path = match.group(1), match.group(2).split(".")
        if head.startswith("@"):
            return f"{head}{top}.{'_'.join(path[:-1])}.{path[-1]}"
        return f"{head}{top}.{'_'.join(path)}"

    return re.sub(rf"(\b|@[a-z]\.){top}\.((?:\w+\.)+\w+)(?=[\)\[\s]|$)", joined, text, flags=re.M)


# the figures of a small-signal run, taken from its folder as the sign-off's
# post step takes them; scikit-rf is imported only where it is needed
def small_signal(label, path, bench, temp):
    from vband import noise, sparam

    try:
        if bench == "sparam":
            return sparam.figures(sparam.read_network(path / "sparam.raw"))
        if bench == "noise":
            return {"nf_60g_db": noise.nf_at_db(path / "noise.raw", temp, 50.0)}
    except (ValueError, KeyError, OSError) as error:
        raise BenchError(f"{label}: {error}")
    raise BenchError(f"{label}: no figures are taken from {bench}")


# a sign-off testbench run with another coil file, and its figures
def coil_run(label, path, bench, values, coils, netlist, extracted, mode="high",
             timeout=TIMEOUT):
    text = deck(ROOT / "benches" / f"{bench}.sp", values, netlist=netlist, extracted=extracted,
                mode=mode)
    simulate(label, path, with_coils(text, coils, f"{bench}.sp"), timeout)
    return small_signal(label, path, bench, values["temp"])


# a deck with another coil file in place of design/lna_coils.spice
COILS = ROOT / "design" / "lna_coils.spice"


def with_coils(text, path, name="deck"):
    line = f".include {COILS}\n"
    if text.count(line) != 1:
        raise BenchError(f"{name} does not include {COILS.relative_to(ROOT)} once")
    return text.replace(line, f".include {path}\n")


# the .subckt blocks of a netlist by name, each with its ports and the words
# of its lines, continuation lines joined
def subcircuits(text, name="netlist"):
    found = {}
    current = None
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{name}: continuation without a line")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() in found:
                raise BenchError(f"{name}: cannot read {line!r}")
            current = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                       "lines": []}
            found[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found


# every npn13G2 below the top cell with its collector and emitter as the top
# cell sees them: a port by its name, an inner net by its path, joined with
# "." below a subcircuit instance (xs1.c1) and kept as written in a flat
# netlist (xs1_c1). Devices are named by their path joined with "_".
def transistors(text, top="lna_core", model="npn13g2", name="netlist"):
    cells = subcircuits(text, name)
    if top not in cells:
        raise BenchError(f"{name}: no .subckt {top}")
    found = {}

    def walk(cell, path, nets):
        for words in cells[cell]["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise BenchError(f"{name}: cannot read {' '.join(words)!r}")
            kind, pins = plain[-1], plain[:-1]
            inner = path + [words[0].lower()]

            def net(pin):
                return nets.get(pin) or ".".join(path + [pin])

            if kind == model:
                if len(pins) != 4:
                    raise BenchError(f"{name}: {' '.join(words)!r} is not c b e sub")
                found["_".join(inner)] = (net(pins[0]), net(pins[2]))
            elif kind in cells:
                ports = cells[kind]["ports"]
                if len(ports) != len(pins):
                    raise BenchError(f"{name}: {words[0]} wires {len(pins)} nets to "
                                     f"{len(ports)} ports of {kind}")
                walk(kind, inner, dict(zip(ports, map(net, pins))))

    walk(top, [], {port: port for port in cells[top]["ports"]})
    if not found:
        raise BenchError(f"{name}: no {model} under {top}")
    return cells[top]["ports"], found


# the testbenches probe devices under their flat names (@q.xcore.xs1_xq1.qnpn13g2),
# which a run on the schematic reaches as @q.xcore.xs1.xq1.qnpn13g2
def nested(text, top="xcore"):
    return re.sub(rf"(@[a-z]\.{top}\.)((?:x[a-z0-9]+_)+x[a-z0-9]+)(?=\.)",
                  lambda match: match.group(1) + match.group(2).replace("_x", ".x"), text,
                  flags=re.M | re.I)


# a command bench's setting from signoff, and a file it names
def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} not found")
    return path


def folder(path):
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    shutil.copy(spiceinit(), path / ".spiceinit")
    return path


# KLU gives wrong noise, so a run must report the sparse solver
def ngspice(name, path, deck, timeout=TIMEOUT, defines=()):
    command = ["ngspice", "-b"]
    for key, value in defines:
        command += ["-D", f"{key}={value}"]
    command.append(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(command, cwd=path, env=environment, capture_output=True,
                                text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: timed out after {timeout} s")
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    log = result.stdout + result.stderr
    (path / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, "
                         f"see {path / 'ngspice.log'}")
    if _ERROR.search(log):
        raise BenchError(f"{name}: ngspice reported an error, see {path / 'ngspice.log'}")
    if "Using SPARSE" not in log:
        raise BenchError(f"{name}: ngspice did not use the sparse solver")
    return result.stdout


def simulate(name, path, text, timeout=TIMEOUT):
    folder(path)
    (path / "deck.sp").write_text(text)
    return ngspice(name, path, "deck.sp", timeout)


# lines of the form "name = number", as echo and meas print them
def printed(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# the [[spec]] rows of a configuration and of the files it includes
def rows(path):
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path.relative_to(ROOT)}: {error}")
    found = rows(ROOT / data["include"]) if "include" in data else []
    return found + data.get("spec", [])


# run(*key, text) for every key of jobs, a few at a time; the failures are
# returned as messages, so that every run is tried
def run_all(jobs, run, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run, *key, text) for key, text in jobs.items()}
    results = {}
    failures = []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except BenchError as error:
            failures.append(str(error))
    return results, failures


# a plain text table, the first column left-aligned, ruled under its heads
def table(lines, heads=1):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    text = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(line, widths)))
            for line in lines]
    text.insert(heads, "-" * len(text[0]))
    return "\n".join(text)


# a reStructuredText simple table, every column as wide as its widest cell
def simple(lines, heads=1):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]
    return "\n".join([rule, *text[:heads], rule, *text[heads:], rule])


# a record page's text between its two marker lines, replaced whole
def place(page, text, begin, end):
    content = page.read_text()
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", flags=re.M | re.S)
    if len(pattern.findall(content)) != 1:
        raise BenchError(f"{page.name} has no single record between its markers")
    page.write_text(pattern.sub(lambda match: f"{begin}\n\n{text}\n{end}", content))


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=10"],
                                cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot name the commit: {error}")
    return result.stdout.strip()


# a command bench's figures as signoff reads them, every one finite
def emit(figures):
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{key} is not finite")
    sys.stdout.write("".join(f"{key} = {value!r}\n" for key, value in figures.items()))
