Noise figure where slow HBTs meet fast passives
===============================================

The specification holds the noise figure at 60 GHz to at most 6 dB at every
process, supply and temperature corner, and names the crossing of passives
against transistors. On the extracted core with its logged routes and the
coils of 2026-12-23, the crossing ``hbt_wcs_hot_2v0`` (HBT wcs, resistors and
capacitors bcs, MOS tt, 2.0 V, 85 °C) gave 6.026 dB in high gain, against
5.775 dB at slow_hot.

The runs did not show it, because ``make crossings`` ran only the ``sparam``
and ``bias`` testbenches, and ``make tune-coils`` held the noise figure at
slow_hot alone. ``make crossings`` now also runs the noise testbench in high
gain at every crossing and judges it by the specification's 6 dB row; on that
design it missed at ``hbt_wcs_hot_2v0`` alone.

Cause
-----

The same budget as ``make noise-budget`` (Noise budget of the drawn core),
run at slow_hot and at the crossing, split the output noise at 60 GHz as
below (percent of the total, high gain):

=================  ========  ===============
Source             slow_hot  hbt_wcs_hot_2v0
=================  ========  ===============
source             30.8      29.1
Q1                 22.8      22.2
Q2b                13.4      12.7
Q3                 6.4       9.2
rsh1               3.7       4.1
rb1                1.0       1.5
=================  ========  ===============

The fast resistors and capacitors take about 1.9 dB of S21 from stage 1 and
the interstage, so Q3 counts for more. rhigh is 25 % low at res_bcs (1020
against 1360 Ω per square), so the noise current of rb1, the 2.4 kΩ feed at
Q1's base, rose by a third.

Trials
------

Each trial was run on a copy of the routed core at the five corners and the
eleven crossings in both modes, and with every coil at 0.97 and 1.03 times
its value, which is the coil-tolerance record that ``signoff/pending`` lists
as a miss.

- rdh at 5 Ω (twice the width): 5.956 dB, but at 1.03 times every coil S22
  rose from −9.90 to −9.75 dB at hbt_bcs_cold_2v0, and at 0.97 times the
  lower edge at fast_cold from 56.91 to 57.16 GHz, over its limit. Not kept.
- rsh1 at about 145 and 155 Ω (width 1.4 and 1.3 um): 5.981 and 5.935 dB,
  but at 1.03 times every coil the upper edge at slow_hot fell from 63.95 to
  63.70 and 63.46 GHz, and at 0.97 times the lower edge at fast_cold crossed
  57 GHz. Not kept.
- rb1 and rb5's four units at 2.4, 3.2 and 4.0 um long (1.6 um before):
  5.968, 5.938 and 5.920 dB. At 2.4 and 3.2 um no band edge, S22 or
  coil-tolerance figure moved by more than 0.01; 4.0 um was run with the
  coils at their own values only.

Fix
---

rb1 and each unit of rb5 are 3.2 um long, so rb1 is about 4.7 kΩ at typical
and rb5 stays four times rb1, which keeps the base drops of Q1 and Q5 equal.
The base drop of Q1 doubles, from 27 to 53 mV at slow_cold, so by the kit's
area law for rhigh mismatch (a unit of twice the area varies by 1/√2 as
much) a mismatch of the feeds moves Q1's current about 1.4 times as much as
before. With 3.2 um units the links of the upper heads end 0.1 um under the
core's top edge, so longer units would need the row redrawn; 4.0 um would
gain 0.02 dB more. The coils are unchanged.

On the drawn and extracted core with its routes (``make crossings`` at
commit ``a2cb234``) the noise figure is 5.938 dB at ``hbt_wcs_hot_2v0``,
5.883 dB at ``hbt_wcs_hot_2v2`` and at most 4.18 dB at every other crossing,
and every other limit holds at every crossing in both modes.
