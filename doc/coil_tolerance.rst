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
rows at both ends of the tolerance. Three attempts are recorded:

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

The limit is not the 1 dB of S21: the upper edge at slow_hot and the noise
figure there bind against each other at the nominal values already, so the
band cannot be widened by the coils alone. The tolerance stands in
``signoff/pending`` with these figures.

Record
------

.. the record below is written by make coil-tolerance (benches/tune/tolerance.py)

The record below comes from ``make coil-tolerance`` at commit ``6efc04bdac``
on 2026-12-22, on ``build/extracted/lna_core.spice`` in high gain. A figure
marked with an asterisk misses its limit.

==================  =====  =====  ======  =========  ========  =========  ========
Figure              Limit  Coils  tt      slow_cold  slow_hot  fast_cold  fast_hot
==================  =====  =====  ======  =========  ========  =========  ========
S21 at 60 GHz (dB)  ≥ 14   0.97   21.08   20.36      16.17     23.94      20.41
                           1.00   21.19   20.17      16        24.39      20.82
                           1.03   21.17   19.89      15.75     24.72      21.1
S11 max (dB)        ≤ -10  0.97   -12.61  -13.84     -15.75    -9.723 *   -11.49
                           1.00   -13.56  -15.3      -17.36    -10.06     -12.04
                           1.03   -14.74  -17.15     -19.31    -10.49     -12.69
S22 max (dB)        ≤ -10  0.97   -11.4   -12.34     -13.23    -8.961 *   -9.051 *
                           1.00   -13.2   -11.13     -11.83    -10.37     -10.47
                           1.03   -11.78  -10.15     -10.71    -12.09     -12.21
Lower edge (GHz)    ≤ 57   0.97   53.94   51.98      51.11     56.65      56.02
                           1.00   53.05   51.14      50.28     55.69      55.08
                           1.03   52.19   50.33      49.49     54.78      54.18
Upper edge (GHz)    ≥ 64   0.97   67.7    65.09      64.96     70.8       70.76
                           1.00   66.74   64.16      64.02     69.82      69.76
                           1.03   65.82   63.26 *    63.12 *   68.88      68.81
K min               ≥ 1    0.97   35.84   28.3       48.92     30.7       49.1
                           1.00   36.78   28.88      49.61     31.81      50.66
                           1.03   37.73   29.47      50.32     32.92      52.23
\|Δ\| max           ≤ 1    0.97   0.8077  0.7996     0.7962    0.8131     0.8141
                           1.00   0.8122  0.8039     0.7999    0.8185     0.8187
                           1.03   0.8162  0.8078     0.8033    0.8235     0.8228
NF at 60 GHz (dB)   ≤ 6    0.97   4.182   4.209      5.967     2.974      4.321
                           1.00   4.181   4.215      5.976     2.971      4.311
                           1.03   4.187   4.227      5.996     2.972      4.309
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
