amber-vband datasheet
=====================

amber-vband is a 60 GHz low-noise amplifier IP for the receive path of a 57 to
64 GHz WLAN radio in IHP SG13G2. Its drawn core, ``lna_core``, contains the
ground-signal-ground RF pad, a shunt-coil ESD path behind a cap_cmim DC block,
two npn13G2 cascodes with a simultaneous noise and power match, their 4:1
mirror bias with an enable, and a switched gain step of about 11 dB by
current steering in stage 1. The six coils (Lesd, Lb, Le, Lc1, Lm and Lc2)
are lumped 2-pi models with a Q of 12 and are placed outside the core, which
joins them at pins on its top edge. With 100 uA drawn out of IREF and EN
high, the amplifier gives 17.2 to 24.9 dB of gain and a noise figure of
2.9 to 5.8 dB at 60 GHz in high gain, and 6.4 to 13.4 dB of gain with a noise
figure of 10.0 to 13.4 dB in low gain, over the sign-off corners.

Block diagram
-------------

::

                          VCC ─ 20 Ω ─ vs1 ─ cs1       VCC ─ 20 Ω ─ vs2 ─ cs2
                                        │                            │
                                   Lc1 ∥ rsh1                   Lc2 ∥ rsh2
                                        │                            │
 RFIN pad ─┬─ Cin ── Lb ──●── Q1 ─ c1 ─┬─ Q2a ─┬─ c2 ── Cm ── Lm ──●── Q3 ─ Q4 ─●── Cout ── RFOUT
           │              │    │       ├─ Q2b ─┘                  │        │ rd2
         Lesd           2.5k   Le      └─ Qs ── vdump ─ cdump     2.5k      divider
           │            rhigh  │         (VCC through rdump)      rhigh     onto qd2
          GND             │   GND                                  │
         lna_bias (IREF, EN): PMOS mirror 12x and 13.5x ── Q5 and Q6 (Nx 2) ── VB1, VB2
         lna_gain (GAIN): one complementary pair ── drivers from a rail of its own ── bases of Q2b and Qs

Q1 and its upper devices run at the cascode's minimum-noise current density,
and Le and Lb set the input match. Q1's upper device is split into Q2a
(Nx = 2, base on the fixed cascode-base level) and Q2b (Nx = 6), and Qs
(Nx = 6) shares Q1's collector node c1 with them. In high gain Q2a and Q2b
pass Q1's current to the load Lc1. In low gain Q2b's base is parked and Qs's
base is raised, so Qs dumps six of the eight parts of the current into vdump,
a node of its own decoupled beside Qs and fed from VCC through 6.5 ohm. c1,
Q1's collector-emitter voltage, the input match and the supply current stay
as they are, and the step is the emitter ratio. Stage 2 (Q3 and Q4) has no
emitter degeneration, and Lc2 with Cout matches the output to 50 ohm. The
reference current drawn out of IREF is mirrored by a PMOS row into Q5 and Q6,
which bias Q1 and Q3 at four times their current. EN gates the PMOS mirror.
Each fixed cascode base is held by an rppd divider onto a diode, which stays
on when EN is low.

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
     - 2.0 to 2.2 V, 13.2 to 14.0 mA with EN high, 0.63 to 0.96 mA with EN low, in either gain mode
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
     - Enables the bias when high; an rhigh pull-down disables it when open
     - High at least 1.710 V, low at most 1.240 V over the corners
   * - GAIN
     - Static input
     - High gain when high, low gain when low; an rhigh pull-up selects high
       gain when open
     - High at least 1.021 V, low at most 0.925 V over the corners

The reference current flows from VCC through the PMOS diode and out of IREF,
so it is part of the supply current in both EN states. The external sink must
hold 100 uA with its terminal as low as 0.44 V (slow_hot). The thresholds of
EN and GAIN come from DC sweeps of each pin from 0 V to VCC through 1 kohm on
the extracted core at the five corners (Switching thresholds of GAIN and EN);
between the two thresholds a pin's state is not defined. EN's least high
input lies up to 0.49 V below VCC, so a driver of EN must pull close to VCC.
The pull resistors are rhigh of about 160 kohm at 27 °C, so EN held at VCC
draws 7.4 to 17.1 uA from its driver over the corners (port levels below).
GAIN's current was not run. With EN low the
reference, the cascode-base dividers and the trickle resistors from VCC to VB1
and VB2 still draw current. The cascode bases then stay up and no
collector-emitter voltage approaches VCC.

.. list-table:: Port levels at each corner
   :header-rows: 1

   * - Corner
     - IREF, EN high (V)
     - Supply, EN high (mA)
     - Supply, EN low (mA)
     - EN input, EN high (uA)
   * - tt
     - 0.634
     - 13.49
     - 0.770
     - 10.7
   * - slow_cold
     - 0.483
     - 13.19
     - 0.632
     - 7.4
   * - slow_hot
     - 0.437
     - 13.15
     - 0.684
     - 9.4
   * - fast_cold
     - 0.827
     - 13.86
     - 0.885
     - 13.5
   * - fast_hot
     - 0.785
     - 14.00
     - 0.959
     - 17.1

The levels come from the run of 2026-12-24 of ``benches/datasheet/curves.py``
at commit ``8d5e73f`` (2 min 31 s beside two other runs), the script that ``make datasheet-curves`` runs, which runs
``benches/datasheet/ports.sp`` on the extracted core with the coil models at
each corner. The testbench is a transient, because an operating point that
fails to converge can pass silently as a transient one. EN is held low for
20 ns, high until 200 ns and low again until 350 ns. Each level is the average
over the last 20 ns of its phase, and the run fails unless it agrees with the
20 ns before to within 1 mV, 1 uA or 10 pA. The EN input current is that of
the pull-down. The levels are taken in high gain, GAIN's open state; the
supply current does not depend on the mode (row ``low_gain_idd_typ``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply voltage (VCC)
     - 2.0 to 2.2 V
   * - Supply rise
     - VCC rises from 0 V over 10 us or more.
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
100 uA source shunted by 5 Mohm and 0.2 pF, and drive EN and GAIN through
1 kohm. GAIN is at VCC (high gain) unless a figure is marked low gain, where
it is at 0 V.

Every testbench starts from its operating point with VCC already at its
value, so the Vce rows of Results are taken with VCC up. No testbench of the
project runs the supply's rise. A rise of a few nanoseconds takes Q2a, Q2b
and Qs above 1.5 V before stage 1's cascode bases are up.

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
corners. The figures below are from its run of 2026-12-24 at commit
``8d5e73f``, which ended SIGNOFF OPEN (Sign-off). No figure of this datasheet
comes from the schematic.

The sign-off takes a project's own extraction only with kit devices, resistors
and capacitors, so its own benches judge the core without the inductance of
its routes. The coils are set for the core with its routes, so the core
without them is not the circuit that the silicon will have. The layout logs
every route with its place in the extracted netlist (Layout of the core,
section Route log), and the command benches ``routes`` and ``routes_tone`` put
every logged route in series there and run the sign-off's ``sparam``,
``noise`` and ``function`` decks on the result. Their rows (``routes_*``) hold
the specification's limits at every corner in both gain modes, and
``routes_s21_60g_mismatch`` holds S21 over 20 mismatch samples. The figures on
S21, S11, S22, the noise figure, the band edges, K, delta, the step and the
transient gain come from these rows (extracted layout with routes). The supply
current, the Vce rows and the ringing come from the sign-off's own benches on
the core without its routes (extracted layout), where a route is a short at
DC. The two low-gain rows at −15 dBm are judged by the sign-off's own bench on
that same core, whose 60 GHz gain is not the silicon's, so they are not the
circuit's figures (extracted layout without routes). The model rows judge
the Verilog-A model fitted at each corner by the ``model`` bench from the core
with its routes (Model).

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
     - 22.1 dB
     - 17.3 dB, slow_hot
     - extracted layout with routes
   * - Gain step, S21 high less low at 60 GHz (own row)
     - 10 to 14 dB
     - 11.44 dB
     - 10.79 dB, slow_hot
     - extracted layout with routes
   * - S11, 57 to 64 GHz
     - at most −10 dB
     - −14.96 dB
     - −12.58 dB, fast_cold
     - extracted layout with routes
   * - S11, 57 to 64 GHz, low gain
     - at most −10 dB
     - −18.02 dB
     - −13.55 dB, fast_cold
     - extracted layout with routes
   * - Noise figure at 60 GHz
     - at most 6 dB (stretch 5)
     - 3.99 dB
     - 5.72 dB, slow_hot
     - extracted layout with routes
   * - Noise figure at 60 GHz, low gain (stretch)
     - at most 15 dB
     - 11.41 dB
     - 13.39 dB, slow_hot
     - extracted layout with routes
   * - Lower −3 dB edge
     - at most 57 GHz
     - 53.56 GHz
     - 56.17 GHz, fast_cold
     - extracted layout with routes
   * - Lower −3 dB edge, low gain
     - at most 57 GHz
     - 53.77 GHz
     - 56.19 GHz, fast_cold
     - extracted layout with routes
   * - Upper −3 dB edge
     - at least 64 GHz
     - 67.87 GHz
     - 64.64 GHz, slow_hot
     - extracted layout with routes
   * - Upper −3 dB edge, low gain
     - at least 64 GHz
     - 70.10 GHz
     - 66.79 GHz, slow_hot
     - extracted layout with routes
   * - Least K, 1 to 150 GHz
     - above 1
     - 84.8
     - 52.3, slow_cold
     - extracted layout with routes
   * - Least K, 1 to 150 GHz, low gain
     - above 1
     - 201.8
     - 104.0, fast_cold
     - extracted layout with routes
   * - Largest abs(delta), 1 to 150 GHz
     - below 1
     - 0.795
     - 0.828, fast_cold
     - extracted layout with routes
   * - Largest abs(delta), 1 to 150 GHz, low gain
     - below 1
     - 0.789
     - 0.825, fast_cold
     - extracted layout with routes
   * - Transient gain, −40 dBm at 60 GHz
     - at least 14 dB
     - 21.9 dB
     - 16.7 dB, slow_hot
     - extracted layout with routes
   * - S21 at 60 GHz, 20 mismatch samples at tt
     - at least 14 dB
     - 21.6 dB least
     -
     - extracted layout with routes
   * - S22, 57 to 64 GHz (own row)
     - at most −10 dB
     - −13.09 dB
     - −10.76 dB, slow_cold
     - extracted layout with routes
   * - S22, 57 to 64 GHz, low gain (own row)
     - at most −10 dB
     - −13.36 dB
     - −10.76 dB, slow_cold
     - extracted layout with routes
   * - Largest npn13G2 Vce, EN low, both EN edges, EN high, GAIN toggled
     - at most 1.5 V
     - 1.19 V
     - 1.32 V, fast_hot
     - extracted layout
   * - Least lower-HBT Vce, enabled, GAIN toggled
     - at least 0.8 V
     - 0.959 V
     - 0.835 V, slow_cold
     - extracted layout
   * - Supply current, enabled, at tt
     - at most 15 mA
     - 13.49 mA
     -
     - extracted layout
   * - Supply current, enabled, at tt, low gain
     - at most 15 mA
     - 13.50 mA
     -
     - extracted layout
   * - Gain lost at −15 dBm against −40 dBm, low gain (own row)
     - at most 1 dB
     - 0.37 dB
     - 0.45 dB, slow_cold
     - extracted layout without routes, not the circuit's
   * - Largest npn13G2 Vce over the −15 dBm record, low gain (own row)
     - at most 1.5 V
     - 1.13 V
     - 1.18 V, fast_cold
     - extracted layout without routes, not the circuit's
   * - Q1 and Q3 Vce, EN low and settled (own row)
     - at most 1.5 V
     - 1.14 V
     - 1.27 V, fast_hot
     - extracted layout
   * - Ringing after the enable edge, last 2 ns (own row)
     - at most 1 mV
     - 0.0011 mV
     - 0.0019 mV, slow_hot
     - extracted layout
   * - Model S21 at 60 GHz minus the transistors'
     - within 1 dB
     - 0.03 dB
     - 0.05 dB, fast_cold
     - model and extracted layout with routes
   * - Model S21 at 60 GHz (own row)
     - at least 14 dB
     - 22.1 dB
     - 17.3 dB, slow_hot
     - model

The rows marked own are the project's. Rows marked low gain run with GAIN at
0 V, the others with GAIN at VCC, except the two Vce rows of the ``bias``
testbench, which toggle GAIN while enabled and while disabled and are taken
over the whole record after EN has risen. The noise figure misses the 5 dB
stretch at slow_hot (5.72 dB). The supply current is read 140 to 150 ns after
the enable edge, once the HBTs have warmed.

The table below repeats the main figures at each corner in both modes, from
the rows of the ``routes`` bench in the same run. S21 in low gain has no row
and is the figure that the bench prints. The step is S21 in high gain less
S21 in low gain at 60 GHz. The supply current at each corner is given under
Ports.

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
   * - S21 at 60 GHz, high gain (dB)
     - at least 14
     - 22.14
     - 21.50
     - 17.29
     - 24.97
     - 21.42
     - extracted layout with routes
   * - S21 at 60 GHz, low gain (dB)
     - none
     - 10.71
     - 10.41
     - 6.50
     - 13.48
     - 9.90
     - extracted layout with routes
   * - Step at 60 GHz (dB)
     - 10 to 14 (own row)
     - 11.44
     - 11.09
     - 10.79
     - 11.49
     - 11.52
     - extracted layout with routes
   * - S11, 57 to 64 GHz, high gain (dB)
     - at most −10
     - −14.96
     - −14.42
     - −14.85
     - −12.58
     - −14.60
     - extracted layout with routes
   * - S11, 57 to 64 GHz, low gain (dB)
     - at most −10
     - −18.02
     - −18.55
     - −18.99
     - −13.55
     - −16.33
     - extracted layout with routes
   * - S22, 57 to 64 GHz, high gain (dB)
     - at most −10 (own row)
     - −13.09
     - −10.76
     - −11.39
     - −11.35
     - −11.27
     - extracted layout with routes
   * - S22, 57 to 64 GHz, low gain (dB)
     - at most −10 (own row)
     - −13.36
     - −10.76
     - −11.31
     - −11.48
     - −11.34
     - extracted layout with routes
   * - Noise figure at 60 GHz, high gain (dB)
     - at most 6 (stretch 5)
     - 3.99
     - 4.02
     - 5.72
     - 2.81
     - 4.10
     - extracted layout with routes
   * - Noise figure at 60 GHz, low gain (dB)
     - stretch, at most 15
     - 11.41
     - 11.31
     - 13.39
     - 9.94
     - 11.75
     - extracted layout with routes
   * - Lower −3 dB edge, high gain (GHz)
     - at most 57
     - 53.56
     - 51.66
     - 50.81
     - 56.17
     - 55.63
     - extracted layout with routes
   * - Lower −3 dB edge, low gain (GHz)
     - at most 57
     - 53.77
     - 51.96
     - 51.19
     - 56.19
     - 55.80
     - extracted layout with routes
   * - Upper −3 dB edge, high gain (GHz)
     - at least 64
     - 67.87
     - 64.92
     - 64.64
     - 71.64
     - 71.38
     - extracted layout with routes
   * - Upper −3 dB edge, low gain (GHz)
     - at least 64
     - 70.10
     - 67.12
     - 66.79
     - 73.94
     - 73.61
     - extracted layout with routes
   * - Least K, 1 to 150 GHz, high gain
     - above 1
     - 84.8
     - 52.3
     - 81.3
     - 71.1
     - 114.7
     - extracted layout with routes
   * - Least K, 1 to 150 GHz, low gain
     - above 1
     - 201.8
     - 247.5
     - 401.2
     - 104.0
     - 169.6
     - extracted layout with routes
   * - Largest abs(delta), 1 to 150 GHz, high gain
     - below 1
     - 0.795
     - 0.785
     - 0.785
     - 0.828
     - 0.819
     - extracted layout with routes
   * - Largest abs(delta), 1 to 150 GHz, low gain
     - below 1
     - 0.789
     - 0.785
     - 0.785
     - 0.825
     - 0.814
     - extracted layout with routes
   * - Transient gain, −40 dBm at 60 GHz, high gain (dB)
     - at least 14
     - 21.88
     - 21.30
     - 16.70
     - 24.89
     - 20.99
     - extracted layout with routes

S-parameters and noise figure
-----------------------------

The curves come from the run of 2026-12-24 of ``benches/datasheet/curves.py``
(the script of ``make datasheet-curves``) at commit ``8d5e73f``, on
the extracted core with its logged routes in series and the coil models, at
the five corners in both gain modes. The band from 57 to 64 GHz is shaded,
and the limits are drawn in black, at 60 GHz alone for S21 and the noise
figure and across the band for S11 and S22.

.. figure:: datasheet_sparam.png
   :width: 550

   S21, S11 and S22 from 40 to 80 GHz

Low gain is drawn dashed. The gain peaks at 57.5 GHz at slow_hot and at
63.75 GHz at fast_cold in high gain, and 0.5 to 1 GHz higher in low gain.
The slow corners therefore lose gain at the top of the band and the fast
corners at the bottom. The worst S11 in the band is 1.0 to 4.1 dB lower in
low gain than in high gain. The step is 10.8 to 11.5 dB, against 12.0 dB by
emitter area, least at slow_hot; the cause of the slow corners' smaller step
was not run down.

.. figure:: datasheet_nf.png
   :width: 550

   Noise figure from 54 to 66 GHz, referred to 290 K

At slow_hot the high-gain noise figure rises above 6 dB between 63.0 and
63.5 GHz, where no row of the specification applies; at 60 GHz it is
5.72 dB. In low gain
the noise figure is 9.9 to 13.4 dB at 60 GHz, because only two of Q1's
eight parts of current reach the load and stage 2's noise counts 12 dB more.

Model
-----

``model/lna.va`` is a Verilog-A model of the enabled LNA in high gain with
its coils,
compiled by ``make model`` with OpenVAF. Its input and output are small RLC
networks, its gain a transconductance through a band-pass resonator with tanh
compression, and its noise an input-referred voltage and current. The
``model`` bench of ``signoff run signoff/lna.toml`` fits one card a corner
from transistor runs of the extracted core with its logged routes and the
coils and then simulates
the model alone (Behavioural model). The model is fitted in high gain only,
with GAIN at VCC; it has no GAIN input, and a model of low gain, a second card
per corner fitted from the low-gain runs, stands in ``signoff/pending``. The
figures below come from ``signoff sim signoff/lna.toml model -j 3`` of
2026-12-24 at commit ``8d5e73f``, which ``make linearity`` runs before
``benches/model/linearity.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 60 GHz, model (dB)
     - Model minus core (dB)
     - Worst S11, model / core (dB)
     - NF 60 GHz, model / core (dB)
     - Input P1dB, model / core (dBm)
   * - tt
     - 22.12
     - -0.028
     - -15.16 / -14.96
     - 3.99 / 3.99
     - -22.88 / -22.88
   * - slow_cold
     - 21.51
     - +0.014
     - -15.06 / -14.42
     - 4.04 / 4.04
     - -23.38 / -23.08
   * - slow_hot
     - 17.31
     - +0.020
     - -15.26 / -14.85
     - 5.72 / 5.72
     - -20.23 / -19.97
   * - fast_cold
     - 24.91
     - -0.054
     - -12.67 / -12.58
     - 2.82 / 2.82
     - -23.46 / -23.55
   * - fast_hot
     - 21.37
     - -0.049
     - -14.64 / -14.60
     - 4.10 / 4.10
     - -20.35 / -20.36

The specification holds the model's S21 at 60 GHz within 1 dB of the
transistors' at each corner (row ``model_s21``), and the project holds it to
at least 14 dB (row ``model_s21_60g``). The S11, noise figure and compression
columns bind nothing. The noise figure agrees at 60 GHz because the noise
current is fitted to it. Away from 60 GHz the model's noise figure is flat,
while the core's rises across the band (the noise figure plot above). The
model's worst S11 in the band is within 0.7 dB of the core's.

.. figure:: datasheet_model.png
   :width: 650

   S21 and S11 of the extracted core (solid) and of the model (dashed),
   drawn by ``make linearity``

Linearity
---------

Every figure in this section comes from the model fitted at each corner in
high gain, from the same run of ``make linearity`` (Linearity). Low gain's
compression is given on the transistors under Largest input. The two-tone intercepts use tones at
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
     - -22.9
     - -1.8
     - -14.0
     - 8.1
     - model
   * - slow_cold
     - -23.4
     - -2.9
     - -14.5
     - 6.9
     - model
   * - slow_hot
     - -20.2
     - -3.9
     - -11.3
     - 5.9
     - model
   * - fast_cold
     - -23.5
     - 0.4
     - -14.6
     - 10.3
     - model
   * - fast_hot
     - -20.3
     - 0.0
     - -11.4
     - 9.9
     - model

.. figure:: datasheet_gain.png
   :width: 600

   Gain against input power at 60 GHz, model (lines) and the extracted core's
   own tones from the ``model`` bench (dots)

Largest input
-------------

The specification's Vce row is judged without a signal. Under a 60 GHz input
the stages swing and the peak Vce rises. ``make vce-drive`` raises the
available input power on the extracted core with the coils in both gain
modes at the five corners until some npn13G2's peak Vce passes 1.5 V, and
finds each mode's input 1 dB point on the same runs (Collector-emitter
voltage under drive). These figures are from the transistors, run of
2026-12-22, on the core before its routes were put into the simulation and
before the damping at Q2a's and Q2b's bases, rsh1, rsh2, the coils, rb1 and
rb5 were changed. A run on a later design was started on 2026-12-23 and
stopped unfinished, so no record of it stands.

==========  =====  ========  =======  ========  =======  ========  =======  ========
Corner      Gain   Largest   Worst    Peak Vce  Output   Gain      1 dB     Gain at
                   input     device   (V)       (dBm)    there     point    −40 dBm
                   (dBm)                                 (dB)      (dBm)    (dB)
==========  =====  ========  =======  ========  =======  ========  =======  ========
tt          high   −8.0      Q2a      1.4983    5.19     13.19     −21.79   21.17
tt          low    0.0       Q4       1.4938    3.88     3.88      −11.80   9.11
slow_cold   high   −1.0      Qs       1.4852    4.54     5.54      −21.58   20.08
slow_cold   low    4.5       Q1       1.4812    3.62     −0.88     −12.20   8.47
slow_hot    high   0.5       Qs       1.4867    3.48     2.98      −18.50   15.90
slow_hot    low    5.5       Q1       1.4995    1.68     −3.82     −10.57   4.68
fast_cold   high   −21.5     Q4       1.4949    1.73     23.23     −22.39   24.42
fast_cold   low    −9.0      Q4       1.4852    1.50     10.51     −11.83   12.13
fast_hot    high   −15.5     Q4       1.4905    3.31     18.81     −19.24   20.84
fast_hot    low    −3.0      Q4       1.4979    3.26     6.26      −9.07    8.67
==========  =====  ========  =======  ========  =======  ========  =======  ========

The low-gain input 1 dB point lies 7.9 (slow_hot) to 10.6 dB (fast_cold)
above high gain's. At fast_cold in high gain the Vce limit lies only 0.9 dB
above the 1 dB point.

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

``signoff run signoff/lna.toml`` was run on 2026-12-24 at commit ``8d5e73f``
and ended SIGNOFF OPEN. Every row that it failed stands in
``signoff/pending``. Seven of the sign-off's own rows miss on the core without
its routes and stand there as tool rows, each beside the row on the core with
its routes that replaces it:

.. list-table::
   :header-rows: 1

   * - Tool row
     - Worst without routes
     - Row with routes
   * - ``lna:spec:s21_60g``
     - 12.05 dB, slow_hot
     - ``routes_s21_60g``
   * - ``lna:spec:nf_60g``
     - 6.59 dB, slow_hot
     - ``routes_nf_60g``
   * - ``lna:spec:band_low``
     - 59.66 GHz, fast_cold
     - ``routes_band_low``
   * - ``lna:spec:function``
     - 11.52 dB, slow_hot
     - ``routes_function``
   * - ``lna:spec:s22_band``
     - −6.72 dB, fast_cold
     - ``routes_s22_band``
   * - ``lna:spec:low_gain_s22_band``
     - −6.73 dB, fast_cold
     - ``routes_low_gain_s22_band``
   * - ``lna:spec:low_gain_band_low``
     - 59.43 GHz, fast_cold
     - ``routes_low_gain_band_low``

A further tool item, ``routes_in_extraction``, records that the sign-off
refused the extracted core with its routes in series when it was tried on
2026-12-22.

The stretch rows of the noise figure gate nothing. In high gain the stretch
is missed at slow_hot on both netlists, and in low gain only on the core
without its routes (15.62 dB against 15 dB).

The other open items of ``signoff/pending`` are the project's own, which the
sign-off command does not judge: the mirror ratios at the fast corners (Mirror
ratios at the fast corners), the low-gain model, the two low-gain −15 dBm
rows on the core with its routes, the coil tolerance (Coil tolerance) and
vdump's decoupling loop (Route inductance at the decoupling caps).

A run of ``.ci/run`` on a clean clone at commit ``0efaf1b`` (2026-12-23,
30 min 57 s on eight cores, on the design of ``01eed8e``, whose rfin and rf1
strips stood 2 um from the ground pad and from each other) passed 304
Python tests and ended ``signoff run signoff/lna.toml`` with SIGNOFF OPEN,
with the same seven tool rows open and all four planted faults caught. Its
run of ``signoff run signoff/lna_core.toml`` ended::

    SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals
