Coil tolerance
==============

The six coils of the LNA are built outside the core, and each is set to the
whole series inductance that the match needs (Layout of the core, Routes in
series with the coils). A built coil will not hit its value exactly, so the
binding rows and the output match are recorded here with every coil at 0.97,
1.00 and 1.03 times its value at the five sign-off corners.

The coils of ``design/lna_coils.spice`` are scaled together. Each scaled coil
gets the series resistance that gives its new value the model's Q of 12 at
60 GHz (``python3 -m vband.coil``), so the loss follows the value as it would
in a coil drawn a little larger or smaller. The core, the corners and the
testbenches are those of the sign-off, in high gain.

Recorded figures
----------------

=====================  ==========  =========================================
Figure                 Testbench   Row
=====================  ==========  =========================================
S21 at 60 GHz          sparam      s21_60g
S11, 57 to 64 GHz      sparam      s11_band
S22, 57 to 64 GHz      sparam      s22_band
Lower -3 dB edge       sparam      band_low
Upper -3 dB edge       sparam      band_high
Least K                sparam      k_min
Largest \|Δ\|          sparam      delta_max
Noise figure, 60 GHz   noise       nf_60g
=====================  ==========  =========================================

The limits are read from the rows of the sign-off configuration. S22 has a
row of the project's own and the others are the specification's. The figures
are taken from the raw files exactly as the sign-off's post step takes them
(``vband.sparam`` and ``vband.noise``).

The coil search of ``make tune-coils`` holds band_low, band_high, S11 and S22
at both ends of this tolerance at the corners that decide each row, for at
most 1 dB of S21 at slow_hot (Layout of the core, Routes in series with the
coils). This record checks the set it writes at every corner.

Search with the tolerance
-------------------------

The coil search of ``make tune-coils`` did not find a set that holds the four
rows at both ends of the tolerance. Four attempts are recorded:

1. A run of the search, on the core as drawn then, whose second search had no
   floor under the nominal margins. Its first search left a least margin of
   0.153; its second traded that margin away (S11 at fast_cold -10.00 dB, the
   upper edge at slow_hot 64.00 GHz) and still missed at 0.97 times S22 at
   fast_cold (-8.98 dB) and fast_hot (-9.07 dB) and S11 at fast_cold
   (-9.64 dB), and at 1.03 times the upper edge at slow_hot (63.10 GHz) and
   slow_cold (63.23 GHz), for 0.02 dB of S21 at slow_hot.
2. Runs of the sign-off's sparam and noise decks at slow_hot on copies of the
   extracted core with one value changed: a smaller Lc1 that widens the band by
   about 1 GHz costs 0.04 dB more noise figure and a worse S11 at fast_cold, and
   rsh1 at 170 instead of 200 ohm gives 0.31 GHz for 0.07 dB. The noise
   figure at slow_hot has less than 0.1 dB to give, so neither closes the
   0.9 GHz that 1.03 times the coils takes from the upper edge.
3. The run of 2026-12-22 (Layout of the core, Routes in series with the
   coils), whose second search keeps at least half of the first search's
   least nominal margin. It wrote its set, with every binding row held at
   the nominal values, and got as far as S22 at 0.97 times at fast_cold
   (-8.96 dB) and fast_hot (-9.05 dB), S11 at 0.97 times at fast_cold
   (-9.72 dB), and the upper edge at 1.03 times at slow_hot (63.12 GHz) and
   slow_cold (63.26 GHz), for 0.04 dB of S21 at slow_hot.
4. The run of 2026-12-23 on the extracted core with its logged routes in
   series, after rd1 and rdh went to 10 Ω, rsh1 to 130 Ω and rsh2 to 200 Ω,
   which wrote the present set. Its first search tried 144 sets and left a
   least margin of 0.632, and its second tried 147 sets and kept a least
   nominal margin of 0.446. Both stopped before the 170 sets that each may
   try. It got as far as S22 at 0.97 times at fast_hot (-9.94 dB), S22 at
   1.03 times at hbt_bcs_cold_2v2 (-9.95 dB) and slow_cold (-9.96 dB), and
   the upper edge at 1.03 times at slow_hot (63.95 GHz), for 0.42 dB of S21
   at slow_hot.

The limit is not the 1 dB of S21 in any of these runs. In the third, the
upper edge at slow_hot and the noise figure there bound against each other
at the nominal values already (64.02 GHz and 5.98 dB), so the band could not
be widened by the coils alone. In the fourth, the nominal values leave
0.65 GHz on the upper edge and 0.22 dB on the noise figure at slow_hot
(record below), and every miss is within 0.06 dB or 0.05 GHz of its limit.
The tolerance stands in ``signoff/pending``.

Record
------

.. the record below is written by make coil-tolerance (benches/tune/tolerance.py)

The record below comes from ``make coil-tolerance`` at commit ``0e49a57891``
on 2026-12-23, on the extracted core with its logged routes in series
(build/routed/lna_core.spice) in high gain. A figure marked with an asterisk
misses its limit.

==================  =====  =====  ======  =========  ========  =========  ========
Figure              Limit  Coils  tt      slow_cold  slow_hot  fast_cold  fast_hot
==================  =====  =====  ======  =========  ========  =========  ========
S21 at 60 GHz (dB)  ≥ 14   0.97   22.01   21.61      17.41     24.63      21.11
                           1.00   22.14   21.49      17.28     24.97      21.42
                           1.03   22.18   21.29      17.08     25.25      21.67
S11 max (dB)        ≤ -10  0.97   -14.07  -13.41     -13.86    -12.34     -14.01
                           1.00   -14.84  -14.15     -14.48    -12.75     -14.69
                           1.03   -15.74  -14.97     -14.88    -13.22     -15.47
S22 max (dB)        ≤ -10  0.97   -12.39  -11.7      -12.44    -10.01     -9.942 *
                           1.00   -13.09  -10.76     -11.39    -11.35     -11.27
                           1.03   -11.88  -9.956 *   -10.5     -12.92     -12.83
Lower edge (GHz)    ≤ 57   0.97   54.26   52.33      51.46     56.9       56.37
                           1.00   53.55   51.65      50.8      56.15      55.62
                           1.03   52.86   50.99      50.15     55.42      54.89
Upper edge (GHz)    ≥ 64   0.97   68.64   65.65      65.38     72.47      72.21
                           1.00   67.87   64.92      64.65     71.65      71.39
                           1.03   67.13   64.22      63.95 *   70.85      70.61
K min               ≥ 1    0.97   86.89   52.87      82.08     71.48      111.9
                           1.00   84.74   52.27      81.34     71.02      114.7
                           1.03   82.98   51.86      80.82     70.71      116.7
\|Δ\| max           ≤ 1    0.97   0.7893  0.7874     0.7874    0.8216     0.8126
                           1.00   0.7928  0.7848     0.7848    0.8254     0.8161
                           1.03   0.7959  0.7825     0.7826    0.8289     0.8193
NF at 60 GHz (dB)   ≤ 6    0.97   3.974   4.004      5.702     2.798      4.084
                           1.00   3.982   4.016      5.719     2.802      4.086
                           1.03   3.993   4.032      5.742     2.809      4.092
==================  =====  =====  ======  =========  ========  =========  ========

.. end of the record

Runs
----

``make coil-tolerance`` draws and extracts the core and runs ``python3
benches/tune/tolerance.py``. The script writes the three coil files into
``build/tolerance/`` and executes 30 ngspice runs (five corners, three
factors, ``sparam`` and ``noise``), three at a time with one thread each, and
stops a run after 300 s. Each run has its own folder
``build/tolerance/<corner>_<factor>_<bench>`` (``slow_hot_x1p03_sparam``).

The script prints one table of every row, factor and corner, writes
``build/tolerance/results.csv`` with one line per corner, factor and row, and
replaces the record above between its two comment lines. It names the
commit, the date and the netlist of its run there. It exits non-zero when a
run fails, a figure is missing or not finite, or a limit is missed at any
factor.

``--corners`` takes a comma-separated subset of the corners and
``--schematic`` takes ``build/netlist/lna_core.spice`` in place of the
extracted core. Either writes ``build/tolerance/record.rst`` and leaves this
page alone.

Not covered
-----------

The coils are scaled together, not one at a time or in opposite directions,
and their Q is held at 12. Low gain, the crossings, the transient testbenches
and mismatch are not run with the coils scaled.
