amber-vband datasheet
=====================

amber-vband is a 60 GHz low-noise amplifier IP for the receive path of a 57 to
64 GHz WLAN radio in IHP SG13G2. Its drawn core, ``lna_core``, contains the
ground-signal-ground RF pad, a shunt-coil ESD path behind a cap_cmim DC block,
two npn13G2 cascodes with a simultaneous noise and power match, and their 4:1
mirror bias with an enable. The six coils (Lesd, Lb, Le, Lc1, Lm and Lc2) are
lumped 2-pi models with a Q of 12 and are placed outside the core, which joins
them at pins on its top edge. With 100 uA drawn out of IREF and EN high, the
amplifier gives 16.2 to 25.3 dB of gain and a noise figure of 2.8 to 5.7 dB at
60 GHz over the sign-off corners.

Block diagram
-------------

::

                            VCC ─ 20 Ω ─ vs1 ─ cs1      VCC ─ 20 Ω ─ vs2 ─ cs2
                                          │                           │
                                     Lc1 ∥ rsh1                  Lc2 ∥ rsh2
                                          │                           │
    RFIN pad ─┬─ Cin ── Lb ──●── Q1 ─ Q2 ─●── Cm ── Lm ──●── Q3 ─ Q4 ─●── Cout ── RFOUT
              │              │    │    │ rd1             │        │ rd2
            Lesd           2.5k   Le   divider         2.5k       divider
              │            rhigh  │    onto qd1        rhigh      onto qd2
             GND             │   GND                     │
            lna_bias (IREF, EN): PMOS mirror 12x and 13.5x ── Q5 and Q6 (Nx 2) ── VB1, VB2

Q1 and Q2 run at the cascode's minimum-noise current density, and Le and Lb
set the input match. Stage 2 (Q3 and Q4) has no emitter degeneration, and Lc2
with Cout matches the output to 50 ohm. The reference current drawn out of
IREF is mirrored by a PMOS row into Q5 and Q6, which bias Q1 and Q3 at four
times their current. EN gates the PMOS mirror. Each cascode base is held by an
rppd divider onto a diode, which stays on when EN is low.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 14 40 36

   * - Port
     - Type
     - Function
     - Level
   * - RFIN
     - RF input
     - Signal pad of the ground-signal-ground pad, AC-coupled inside
     - 50 ohm source, DC ground through Lesd
   * - RFOUT
     - RF output
     - AC-coupled through Cout
     - Drives 50 ohm and the mixer input (30 fF)
   * - VCC
     - Supply
     - Amplifier and bias supply
     - 2.0 to 2.2 V, 12.9 to 13.6 mA with EN high, 0.31 to 0.47 mA with EN low
   * - GND
     - Ground
     - Pad grounds and core ground, one net
     - 0 V
   * - IREF
     - Bias input
     - Drain of the diode-connected PMOS of the reference mirror
     - 100 uA drawn out of the pin, which sits at 0.44 to 0.83 V with EN high
   * - EN
     - Static input
     - Enables the bias when high
     - High is VCC, low is 0 V, input current below 0.01 pA when high

The reference current flows from VCC through the PMOS diode and out of IREF,
so it is part of the supply current in both EN states. The external sink must
hold 100 uA with its terminal as low as 0.44 V (slow_hot). EN was run only at
VCC and at 0 V, and levels in between are not characterised. With EN low the
reference, the cascode-base dividers and the trickle resistors from VCC to VB1
and VB2 still draw current. The cascode bases then stay up and no
collector-emitter voltage approaches VCC.

.. list-table:: Port levels at each corner
   :header-rows: 1

   * - Corner
     - IREF, EN high (V)
     - Supply, EN high (mA)
     - Supply, EN low (mA)
   * - tt
     - 0.634
     - 13.19
     - 0.373
   * - slow_cold
     - 0.483
     - 12.92
     - 0.310
   * - slow_hot
     - 0.437
     - 12.87
     - 0.339
   * - fast_cold
     - 0.827
     - 13.54
     - 0.424
   * - fast_hot
     - 0.786
     - 13.64
     - 0.471

The levels come from ``make datasheet-curves``, which runs
``benches/datasheet/ports.sp`` on the extracted core with the coil models at
each corner. The testbench is a transient, because an operating point that
fails to converge can pass silently as a transient one. EN is held low for
20 ns, high until 200 ns and low again until 350 ns. Each level is the average
over the last 20 ns of its phase, and the run fails unless it agrees with the
20 ns before to within 1 mV, 1 uA or 10 pA. The EN input current is MOS gate
leakage only and stays below 0.01 pA at every corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply voltage (VCC)
     - 2.0 to 2.2 V
   * - Temperature
     - −20 to 85 °C
   * - Reference current
     - 100 uA drawn out of IREF
   * - Source
     - 50 ohm
   * - Load
     - 50 ohm in parallel with the mixer input of 30 fF
   * - Coils
     - Lesd, Lb, Le, Lc1, Lm and Lc2 outside the core, each the value in
       ``design/lna_coils.spice`` less its routes in the core (Layout of the
       core, section Routes in series with the coils)

The testbenches feed VCC through 0.5 nH and 0.2 ohm, sink IREF with an ideal
100 uA source shunted by 5 Mohm and 0.2 pF, and drive EN through 1 kohm.

Every figure in this datasheet is given at the five sign-off corners below.
Mismatch is off.

=========  =======  ==================  =====  ===========
Corner     MOS      HBT, resistor, cap  VCC    Temperature
=========  =======  ==================  =====  ===========
tt         tt       typical             2.1 V  27 °C
slow_cold  ss       wcs                 2.0 V  −20 °C
slow_hot   ss       wcs                 2.0 V  85 °C
fast_cold  ff       bcs                 2.2 V  −20 °C
fast_hot   ff       bcs                 2.2 V  85 °C
=========  =======  ==================  =====  ===========

Results
-------

Every row of the specification and the project's own rows are judged by
``signoff run signoff/lna.toml``, which simulates the netlist extracted from
the drawn core (capacitance only) with the coil models beside it at the five
corners. The figures below are from its run of 2026-12-22, which ended
SIGNOFF PASS. The model rows judge the Verilog-A model fitted at each corner
(Model). No figure of this datasheet comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 20 18

   * - Figure
     - Limit
     - tt
     - Worst, corner
     - Source
   * - S21 at 60 GHz
     - at least 14 dB
     - 21.6 dB
     - 16.2 dB, slow_hot
     - extracted layout
   * - S11, 57 to 64 GHz
     - at most -10 dB
     - -11.9 dB
     - -10.5 dB, slow_hot
     - extracted layout
   * - Noise figure at 60 GHz
     - at most 6 dB (stretch 5)
     - 3.92 dB
     - 5.67 dB, slow_hot
     - extracted layout
   * - Lower -3 dB edge
     - at most 57 GHz
     - 52.5 GHz
     - 55.3 GHz, fast_cold
     - extracted layout
   * - Upper -3 dB edge
     - at least 64 GHz
     - 66.9 GHz
     - 64.3 GHz, slow_hot
     - extracted layout
   * - Least K, 1 to 150 GHz
     - above 1
     - 25.0
     - 19.9, slow_cold
     - extracted layout
   * - Largest abs(delta), 1 to 150 GHz
     - below 1
     - 0.840
     - 0.850, fast_cold
     - extracted layout
   * - Largest npn13G2 Vce, EN low, both edges, EN high
     - at most 1.5 V
     - 1.14 V
     - 1.28 V, fast_hot
     - extracted layout
   * - Least lower-HBT Vce, enabled
     - at least 0.8 V
     - 0.963 V
     - 0.840 V, slow_cold
     - extracted layout
   * - Supply current, enabled, at tt
     - at most 15 mA
     - 13.19 mA
     - 
     - extracted layout
   * - Transient gain, -40 dBm at 60 GHz
     - at least 14 dB
     - 21.4 dB
     - 15.6 dB, slow_hot
     - extracted layout
   * - S21 at 60 GHz, 20 mismatch samples at tt
     - at least 14 dB
     - 20.7 dB least
     - 
     - extracted layout
   * - Model S21 at 60 GHz minus the transistors'
     - within 1 dB
     - 0.03 dB
     - 0.04 dB, fast_cold
     - model and extracted layout
   * - S22, 57 to 64 GHz (own row)
     - at most -10 dB
     - -13.2 dB
     - -10.3 dB, fast_cold
     - extracted layout
   * - Q1 and Q3 Vce, EN low and settled (own row)
     - at most 1.5 V
     - 1.14 V
     - 1.27 V, fast_hot
     - extracted layout
   * - Ringing after the enable edge, last 2 ns (own row)
     - at most 1 mV
     - 1.0 uV
     - 2.1 uV, slow_hot
     - extracted layout
   * - Model S21 at 60 GHz (own row)
     - at least 14 dB
     - 21.6 dB
     - 16.2 dB, slow_hot
     - model

The rows marked own are the project's. The noise figure misses the 5 dB
stretch at slow_hot. The supply current is read 140 to 150 ns after the enable
edge, once the HBTs have warmed.

The table below repeats the main figures at each corner, from ``make
datasheet-curves`` (``benches/datasheet/curves.py``), which runs the
sign-off's ``sparam`` and ``noise`` testbenches and the port testbench on the
same extracted netlist and takes the figures with the same Python
measurement. They agree with the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 9 9 15

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - S21 at 60 GHz (dB)
     - at least 14
     - 21.61
     - 20.43
     - 16.15
     - 25.29
     - 21.48
     - extracted layout
   * - S11, 57 to 64 GHz (dB)
     - at most −10
     - −11.89
     - −10.69
     - −10.52
     - −11.56
     - −12.90
     - extracted layout
   * - S22, 57 to 64 GHz (dB)
     - at most −10 (own row)
     - −13.17
     - −11.00
     - −11.66
     - −10.31
     - −10.40
     - extracted layout
   * - Noise figure at 60 GHz (dB)
     - at most 6 (stretch 5)
     - 3.92
     - 3.94
     - 5.67
     - 2.77
     - 4.04
     - extracted layout
   * - Lower −3 dB edge (GHz)
     - at most 57
     - 52.54
     - 50.54
     - 49.74
     - 55.28
     - 54.68
     - extracted layout
   * - Upper −3 dB edge (GHz)
     - at least 64
     - 66.89
     - 64.35
     - 64.29
     - 69.85
     - 69.87
     - extracted layout
   * - Least K, 1 to 150 GHz
     - above 1
     - 25.0
     - 19.9
     - 34.7
     - 20.9
     - 33.6
     - extracted layout
   * - Largest abs(delta), 1 to 150 GHz
     - below 1
     - 0.840
     - 0.829
     - 0.825
     - 0.850
     - 0.849
     - extracted layout
   * - Supply current, EN high (mA)
     - at most 15 at tt
     - 13.19
     - 12.92
     - 12.87
     - 13.54
     - 13.64
     - extracted layout

S-parameters and noise figure
-----------------------------

The curves are drawn by ``make datasheet-curves`` from the same runs as the
figures at each corner, on the extracted core with the coil models at the five corners. The
band from 57 to 64 GHz is shaded, and the limits are drawn in black, at 60 GHz
alone for S21 and the noise figure and across the band for S11 and S22.

.. figure:: datasheet_sparam.png
   :width: 550

   S21, S11 and S22 from 40 to 80 GHz

The gain peaks at 56.8 GHz at slow_hot and at 62.5 GHz at fast_cold. The slow
corners therefore lose gain at the top of the band and the fast corners at the
bottom.

.. figure:: datasheet_nf.png
   :width: 550

   Noise figure from 54 to 66 GHz, referred to 290 K

At slow_hot the noise figure rises above 6 dB from 63.1 GHz, where no row of
the specification applies.

Model
-----

``model/lna.va`` is a Verilog-A model of the enabled LNA with its coils,
compiled by ``make model`` with OpenVAF. Its input and output are small RLC
networks, its gain a transconductance through a band-pass resonator with tanh
compression, and its noise an input-referred voltage and current. The
``model`` bench of ``signoff run signoff/lna.toml`` fits one card a corner
from transistor runs of the extracted core with the coils and then simulates
the model alone (Behavioural model). The figures below come from ``signoff
sim signoff/lna.toml model``, run by ``make linearity``.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 60 GHz, model (dB)
     - Model minus core (dB)
     - Worst S11, model / core (dB)
     - NF 60 GHz, model / core (dB)
     - Input P1dB, model / core (dBm)
   * - tt
     - 21.58
     - -0.028
     - -12.14 / -11.89
     - 3.92 / 3.92
     - -22.09 / -22.18
   * - slow_cold
     - 20.44
     - +0.009
     - -10.54 / -10.69
     - 3.94 / 3.94
     - -22.01 / -21.82
   * - slow_hot
     - 16.17
     - +0.012
     - -10.16 / -10.52
     - 5.67 / 5.67
     - -18.83 / -18.66
   * - fast_cold
     - 25.26
     - -0.039
     - -11.59 / -11.56
     - 2.77 / 2.77
     - -23.29 / -23.59
   * - fast_hot
     - 21.45
     - -0.035
     - -12.88 / -12.90
     - 4.04 / 4.04
     - -19.96 / -20.14

The specification holds the model's S21 at 60 GHz within 1 dB of the
transistors' at each corner (row ``model_s21``), and the project holds it to
at least 14 dB (row ``model_s21_60g``). The S11, noise figure and compression
columns bind nothing. The noise figure agrees at 60 GHz because the noise
current is fitted to it. Away from 60 GHz the model's noise figure is flat,
while the core's is 0.05 to 0.2 dB lower at 57 GHz and 0.1 to 0.45 dB higher
at 64 GHz. The model's worst S11 in the band is within 0.4 dB of the core's.

.. figure:: datasheet_model.png
   :width: 650

   S21 and S11 of the extracted core (solid) and of the model (dashed),
   drawn by ``make linearity``

Linearity
---------

Every figure in this section comes from the model fitted at each corner, as
``make linearity`` runs it (Linearity). The two-tone intercepts use tones at
60.0 and 60.1 GHz of -40 dBm each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - IIP3 (dBm)
     - OIP3 (dBm)
     - Source
   * - tt
     - -22.1
     - -1.5
     - -13.2
     - 8.3
     - model
   * - slow_cold
     - -22.0
     - -2.6
     - -13.1
     - 7.3
     - model
   * - slow_hot
     - -18.8
     - -3.7
     - -9.9
     - 6.2
     - model
   * - fast_cold
     - -23.3
     - 1.0
     - -14.4
     - 10.8
     - model
   * - fast_hot
     - -20.0
     - 0.5
     - -11.0
     - 10.4
     - model

.. figure:: datasheet_gain.png
   :width: 600

   Gain against input power at 60 GHz, model (lines) and the extracted core's
   own tones from the ``model`` bench (dots)

Largest input
-------------

The specification's Vce row is judged without a signal. Under a 60 GHz input
the output swing adds to Q4's collector-emitter voltage. ``make vce-drive``
raises the available input power on the extracted core with the coils at the
two corners with 2.2 V until some npn13G2's peak Vce passes 1.5 V (Collector-
emitter voltage under drive). These figures are from the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest input keeping every Vce at or below 1.5 V (dBm)
     - Limiting device, its peak Vce (V)
     - Output power there (dBm)
     - Source
   * - fast_hot
     - -16.0
     - Q4, 1.494
     - 3.4
     - extracted layout
   * - fast_cold
     - -22.5
     - Q4, 1.491
     - 1.7
     - extracted layout

The grid steps are 0.5 dB near the limit, and the peaks may read up to about
4 mV low at the step size used, so the fast_hot figure holds by 2 mV. At
fast_cold the limit lies 0.8 dB above the input 1 dB compression point.

Layout
------

.. image:: lna_core.png
   :width: 600

The core is 291 x 300 um, 87,300 um² (``lna_core.area_um2`` from ``signoff run
signoff/lna_core.toml``). The area binds nothing. The RF pads are on the left
edge, the coil pins on the top edge, and the VCC, IREF, EN and GND pins on the
bottom edge (Layout of the core).

Sign-off
--------

``signoff run signoff/lna.toml --release`` and ``signoff run
signoff/lna_core.toml --release`` were run on 2026-12-22, on the design
as committed with this datasheet. Their last lines were::

    SIGNOFF PASS lna: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals

The stretch row of the noise figure is missed at slow_hot (5.67 dB against
5 dB) and gates nothing. ``signoff/pending`` still holds the project's own
item on the mirror ratios at the fast corners (Mirror ratios at the fast
corners), which the sign-off command does not judge.
