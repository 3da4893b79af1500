Noise budget
============

The LNA is a chain of three blocks between the RF pad and the load of 50 Ω
with 30 fF across it. The chain is cut at the nodes rfin, b1, c2 and rfout,
and every element of the signal path belongs to exactly one block.

=======  ======  ======  ==========================================================
Block    Port 1  Port 2  Contains
=======  ======  ======  ==========================================================
input    rfin    b1      ``lna_rfin`` (GSG pad, Cin, wiring), Lesd, Lb
stage1   b1      c2      ``lna_stage1`` (Q1, Q2, base feed, cascode bias, wiring),
                         Le, Lc1
stage2   c2      rfout   ``lna_stage2`` (Cm, Q3, Q4, base feed, cascode bias, Cout,
                         wiring), Lm, Lc2, 30 fF load capacitance
=======  ======  ======  ==========================================================

Each block is simulated alone with an ``.sp`` analysis between 50 Ω ports,
which gives its S-parameters and its noise parameters NFmin, Rn and Γopt at
60 GHz. A block sees the output reflection of the blocks ahead of it as its
source, and the input network sees 50 Ω. The noise figure of each block is
taken at that source reflection and its gain is the available gain from it.
The cumulative figures follow from Friis' formula with these gains.

All noise figures on this page are referred to 290 K. ngspice refers the noise
of an ``.sp`` analysis to the circuit temperature, and the run script converts
it.

Results
-------

The figures come from the schematic netlists, without layout parasitics, in
the run described under Runs. They hold for the coil values listed there and
must be made again with ``make friis`` after a change of the design. They were
made before the core was drawn, with the wire-load estimates then in the
leaves. The leaves no longer carry wire loads and the coils were tuned again
on the extracted core, and the page has not been made again since.

=========  =======  =======  =======  =============  =============
Corner     Block    GA (dB)  NF (dB)  Cum. GA (dB)   Cum. NF (dB)
=========  =======  =======  =======  =============  =============
tt         input    −0.773   0.798    −0.773         0.798
tt         stage1   10.542   2.653    9.768          3.440
tt         stage2   15.897   3.750    25.665         3.715
slow_hot   input    −0.771   0.934    −0.771         0.934
slow_hot   stage1   8.351    3.964    7.580          4.801
slow_hot   stage2   13.668   4.540    21.249         5.241
=========  =======  =======  =======  =============  =============

The whole chain is also run by itself with the same analysis, from port 1 at
rfin to port 2 at rfout. Its noise figure from 50 Ω must agree with the
cascade within 0.05 dB, or the run fails.

=========  ==============  ============  ===============  ==============  ============
Corner     Cascade NF      Chain NF      Difference       Cascade GA      Chain GA
           (dB)            (dB)          (dB)             (dB)            (dB)
=========  ==============  ============  ===============  ==============  ============
tt         3.715           3.716         −0.0004          25.665          25.643
slow_hot   5.241           5.241         −0.0001          21.249          21.247
=========  ==============  ============  ===============  ==============  ============

The gains agree within 0.03 dB. Each stage returns its load coil to its own
decoupled node (vs1, vs2), so the chain has no path from the stage-2 output
back into c2 that the cut would break.

Testbenches
-----------

The decks are ``benches/blocks/input.sp``, ``stage1.sp``, ``stage2.sp`` and
``chain.sp``. Stage 1 and stage 2 are each biased from their own copy of
``lna_bias`` with the supply network of ``benches/sparam.sp``. The block ports
are DC-blocked with ideal 1 F capacitors, and in the stage-2 deck ideal 1 H
chokes hold c2 near VCC and rfout at 0 V as in the chain. Every deck sets
``.options sparse``, because the KLU solver returns wrong noise parameters from
the ``.sp`` analysis.

=========  =========  =========  =========  ===========  =====  ===========
Corner     HBT        Resistor   Capacitor  MOS (HV)     VDD    Temperature
=========  =========  =========  =========  ===========  =====  ===========
tt         hbt_typ    res_typ    cap_typ    mos_tt       2.1 V  27 °C
slow_hot   hbt_wcs    res_wcs    cap_wcs    mos_ss       2.0 V  85 °C
=========  =========  =========  =========  ===========  =====  ===========

Runs
----

``make friis`` makes the schematic netlists and runs
``python3 benches/blocks/friis.py``, which executes eight ngspice runs, at most
three at a time, each with a 300 s time-out. Every run has its own folder under
``build/friis/``, named after the corner and the deck (``tt_input`` to
``slow_hot_chain``), and the block figures are written to
``build/friis/blocks.csv``. The script reads the coil values from the
``coil_2pi`` instances of ``design/lna_top.spice`` at run time. It exits
non-zero when a run fails or times out, a vector is missing or not finite,
the coils of ``lna_top.spice`` differ in name or nodes from those the decks
place, or the two noise figures of a corner differ by more than 0.05 dB.

The tables on this page were copied from the output of a run with these coils.

=======  ==========  ===========
Coil     L (pH)      rs (Ω)
=======  ==========  ===========
Lesd     287         6.2212
Lb       198         5.47
Le       31.4        0.98467
Lc1      94          2.8931
Lm       34.1        1.069
Lc2      138         4.1186
=======  ==========  ===========
