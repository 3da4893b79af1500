"""Measurement helpers for the amber-vband 60 GHz LNA.

The package turns ngspice output into the LNA's figures:

* :mod:`vband.rawfile`  reads ngspice raw files (binary and ascii);
* :mod:`vband.sparam`   S-parameter figures of a two-port ``.sp`` run;
* :mod:`vband.noise`    noise figure of a ``.noise`` run;
* :mod:`vband.function` transducer gain of the 60 GHz tone of a transient run;
* :mod:`vband.band`     worst value over a band and -3 dB band edges;
* :mod:`vband.friis`    cascade gain and noise figure of a chain of blocks;
* :mod:`vband.coil`     analytic model of ``design/coil_2pi.spice``;
* :mod:`vband.post`     the ``post`` step of the sign-off benches.

Every function raises an exception rather than return a default value
when its input is missing, garbled, non-finite or out of range.
"""

__all__ = [
    "band",
    "coil",
    "friis",
    "function",
    "noise",
    "post",
    "rawfile",
    "sparam",
]
