from __future__ import annotations

import math
import os
import sys
from pathlib import Path
from typing import Callable, Sequence

R_SOURCE = 50.0


class PostError(Exception):
    pass


def _run_dir() -> Path:
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise PostError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise PostError(f"SIGNOFF_DIR {value!r} is not a folder")
    return path


def _temperature() -> float:
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None or not value.strip():
        raise PostError("SIGNOFF_TEMP is not set")
    try:
        temp = float(value)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP {value!r} is not a number") from None
    if not math.isfinite(temp):
        raise PostError(f"SIGNOFF_TEMP {value!r} is not finite")
    return temp


def _raw(name: str) -> Path:
    path = _run_dir() / name
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    return path


# each bench checks its inputs before it imports its module, because scipy
# and scikit-rf are slow to import
def _sparam() -> dict[str, float]:
    path = _raw("sparam.raw")
    from . import sparam

    return sparam.figures(sparam.read_network(path))


def _noise() -> dict[str, float]:
    temp = _temperature()
    path = _raw("noise.raw")
    from . import noise

    return {"nf_60g_db": noise.nf_at_db(path, temp, R_SOURCE)}


def _function() -> dict[str, float]:
    path = _raw("function.raw")
    from . import function

    return {"gain_db": function.gain_from_raw(path)}


# the tone of the strong bench steps from -40 to -15 dBm at 4 ns
STRONG_SWITCH = 4e-9
STRONG_POWERS = (-40.0, -15.0)


def _strong() -> dict[str, float]:
    path = _raw("strong.raw")
    from . import function

    weak, strong = function.power_step_from_raw(path, STRONG_SWITCH, STRONG_POWERS)
    return {"gain_weak_db": weak, "gain_strong_db": strong, "gain_loss_db": weak - strong}


def _enable() -> dict[str, float]:
    path = _raw("enable.raw")
    from . import ringing

    return {"ring_mv": ringing.ring_from_raw(path) * 1e3}


BENCHES: dict[str, Callable[[], dict[str, float]]] = {
    "sparam": _sparam,
    "noise": _noise,
    "function": _function,
    "enable": _enable,
    "strong": _strong,
}


def run(bench: str) -> dict[str, float]:
    try:
        compute = BENCHES[bench]
    except KeyError:
        raise PostError(
            f"unknown bench {bench!r}; known: {', '.join(BENCHES)}"
        ) from None
    figures = compute()
    if not figures:
        raise PostError(f"bench {bench!r} produced no figure")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PostError(f"{name} is not a finite number ({value!r})")
    return figures


# repr keeps every digit, so no rounding moves a figure across a limit
def format_figures(figures: dict[str, float]) -> str:
    return "".join(f"{name} = {float(value)!r}\n" for name, value in figures.items())


def main(argv: Sequence[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 1:
        print(f"usage: python3 -m vband.post BENCH   (BENCH: "
              f"{', '.join(BENCHES)}; environment SIGNOFF_DIR, SIGNOFF_TEMP)",
              file=sys.stderr)
        return 2
    bench = args[0]

    # every figure is computed before any is printed
    try:
        text = format_figures(run(bench))
    except Exception as exc:  # every failure is a failed post, never a pass
        print(f"vband.post {bench}: error: {type(exc).__name__}: {exc}",
              file=sys.stderr)
        return 1
    sys.stdout.write(text)
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
