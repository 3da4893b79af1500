Noise budget
============

The LNA is a chain of three blocks between the RF pad and the load of 50 Ω
with 30 fF across it. The chain is cut at the nodes rfin, b1, c2 and rfout,
and every element of the signal path belongs to exactly one block.

=======  ======  ======  ==========================================================
Block    Port 1  Port 2  Contains
=======  ======  ======  ==========================================================
input    rfin    b1      ``lna_rfin`` (GSG pad, Cin), Lesd, Lb
stage1   b1      c2      ``lna_stage1`` (Q1, Q2a, Q2b, Qs, base feed, cascode
                         bias and damping, rsh1), Le, Lc1
stage2   c2      rfout   ``lna_stage2`` (Cm, Q3, Q4, base feed, cascode bias and
                         damping, rsh2, Cout), Lm, Lc2, 30 fF load capacitance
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

The figures come from the schematic netlists of the leaves, without layout
parasitics or routes, in high gain, in the run described under Runs. They hold
for the coil values listed there, and must be made again with ``make friis``
after a change of the design. The coils were set by ``make tune-coils`` on
the extracted core with every route that the layout logs with a place in
series, the returns of cs1 and cs2 and the strips in series with rsh1 and
rsh2 among them. The schematic has none of these routes, so the chain is
detuned against the drawn core, as the extracted core is without them (its
band moves up to 59 to 79 GHz at the fast corners, Route inductance at the
decoupling caps), and the chain's gain and noise figure at 60 GHz are not
those of the drawn core. The chain below gives 13.97 dB and 4.90 dB at
tt and 10.36 dB and 7.07 dB at slow_hot, where the drawn core with its
routes gives 3.98 dB and 5.72 dB of noise figure (Noise budget of the drawn
core). The page therefore shows how the noise adds up stage by stage, not
the figures of the drawn core.

=========  =======  =======  =======  =============  =============
Corner     Block    GA (dB)  NF (dB)  Cum. GA (dB)   Cum. NF (dB)
=========  =======  =======  =======  =============  =============
tt         input    −0.735   0.758    −0.735         0.758
tt         stage1   6.899    3.155    6.164          3.901
tt         stage2   7.808    5.606    13.972         4.903
slow_hot   input    −0.734   0.890    −0.734         0.890
slow_hot   stage1   4.699    4.804    3.964          5.591
slow_hot   stage2   6.398    6.673    10.362         7.065
=========  =======  =======  =======  =============  =============

The whole chain is also run by itself with the same analysis, from port 1 at
rfin to port 2 at rfout. Its noise figure from 50 Ω must agree with the
cascade within 0.05 dB, or the run fails.

=========  ==============  ============  ===============  ==============  ============
Corner     Cascade NF      Chain NF      Difference       Cascade GA      Chain GA
           (dB)            (dB)          (dB)             (dB)            (dB)
=========  ==============  ============  ===============  ==============  ============
tt         4.903           4.902         +0.0017          13.972          13.977
slow_hot   7.065           7.065         +0.0000          10.362          10.362
=========  ==============  ============  ===============  ==============  ============

The gains agree within 0.005 dB. Each stage returns its load coil to its own
decoupled node (vs1, vs2), so the chain has no path from the stage-2 output
back into c2 that the cut would break.

Testbenches
-----------

The decks are ``benches/blocks/input.sp``, ``stage1.sp``, ``stage2.sp`` and
``chain.sp``. Stage 1 and stage 2 are each biased from their own copy of
``lna_bias`` with the supply network of ``benches/sparam.sp``. The block ports
are DC-blocked with ideal 1 F capacitors, and in the stage-2 deck ideal 1 H
chokes hold c2 near VCC and rfout at 0 V as in the chain. The stage-1 deck
holds ``lna_gain`` with GAIN at VCC and the chain deck sets ``gain_high`` to 1,
so every figure is high gain's. Every deck sets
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
``coil_2pi`` instances of ``design/lna_coils.spice`` at run time. It exits
non-zero when a run fails or times out, a vector is missing or not finite,
the coils of ``lna_coils.spice`` differ in name or nodes from those the decks
place, or the two noise figures of a corner differ by more than 0.05 dB.

The tables on this page were copied from the output of ``make friis`` at
commit ``a2cb234497`` on 2026-12-23, which took 2.7 s, with these coils.

=======  ==========  ===========
Coil     L (pH)      rs (Ω)
=======  ==========  ===========
Lesd     234.614     6.0087
Lb       169.511     4.8875
Le       36.0184     1.1288
Lc1      82.8459     2.5631
Lm       22.1642     0.6957
Lc2      94.5422     2.909
=======  ==========  ===========
