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
must be made again with ``make friis`` after a change of the design.

=========  =======  =======  =======  =============  =============
Corner     Block    GA (dB)  NF (dB)  Cum. GA (dB)   Cum. NF (dB)
=========  =======  =======  =======  =============  =============
tt         input    −0.796   0.821    −0.796         0.821
tt         stage1   10.811   2.656    10.015         3.465
tt         stage2   14.965   3.884    24.979         3.738
slow_hot   input    −0.795   0.962    −0.795         0.962
slow_hot   stage1   8.589    3.966    7.794          4.829
slow_hot   stage2   12.863   4.662    20.657         5.264
=========  =======  =======  =======  =============  =============

The whole chain is also run by itself with the same analysis, from port 1 at
rfin to port 2 at rfout. Its noise figure from 50 Ω must agree with the
cascade within 0.05 dB, or the run fails.

=========  ==============  ============  ===============  ==============  ============
Corner     Cascade NF      Chain NF      Difference       Cascade GA      Chain GA
           (dB)            (dB)          (dB)             (dB)            (dB)
=========  ==============  ============  ===============  ==============  ============
tt         3.738           3.735         +0.0035          24.979          25.824
slow_hot   5.264           5.256         +0.0074          20.657          20.692
=========  ==============  ============  ===============  ==============  ============

The gains differ by up to 0.85 dB because Lc1 and Lc2 both return to VCC,
whose impedance couples the stage-2 output back into c2 in the whole chain. Every block
testbench has its own supply.

Testbenches
-----------

The decks are ``benches/blocks/input.sp``, ``stage1.sp``, ``stage2.sp`` and
``chain.sp``. Stage 1 and stage 2 are each biased from their own copy of
``lna_bias`` with the supply network of ``benches/sparam.sp``. The block ports
are DC-blocked with ideal 1 F capacitors, and in the stage-2 deck ideal 1 H
chokes hold c2 at VCC and rfout at 0 V as in the chain. Every deck sets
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
Lesd     282         6.2353
Lb       196         5.4332
Le       32.6        1.0221
Lc1      90.6        2.7932
Lm       41.8        1.3088
Lc2      106         3.2408
=======  ==========  ===========
