Gain switch edges
=================

The first gain leaf drove each switched base (casbd_hg, casbd_lg) from an HV
inverter between a rail of its own and the park node. The rail was a copy of
stage 1's divider (0.1 mA, rt1 and rl1 sizes, ``qdg`` Nx 1) with a 20 x 20 um
cap_cmim, and the pull-down was an HV NMOS of 0.5 x 2 um with its source on the
park node. The ``bias`` bench toggles GAIN at 60 and 100 ns while enabled. On
the schematic at slow_cold, Q1's Vce fell from 0.846 V to 0.797 V at 66.7 ns,
under the 0.8 V row, after GAIN went low.

Two faults caused it:

- The rising base took its charge (16 x 16 um cap, about 0.9 V) from the rail,
  which sagged by 135 mV and recovered through the divider's 2 kohm. Both
  switched bases then sat below Q2a's base on cas1, so Q2a carried most of
  Q1's current at four times its density and c1 fell by 44 mV.
- The NMOS pull-down had only 1.16 V of gate drive against a threshold raised
  by its 0.84 V source, so it barely conducted. An off base stayed near 1.55 V
  40 ns after the edge, which left the off HBT partly on.

Trial runs of a shortened copy of the bias bench on the schematic (EN high,
GAIN edges at 40 and 80 ns, not kept) then set the leaf as follows:

- A PMOS pull-down from each switched base to the park node. Its gate swings
  to 0 V, so it has the drive that the NMOS lacked, and the off base stops
  about 0.35 V below the rail, where the off HBT carries nothing.
- The pull-down is weak (0.5 x 1 um) and the pull-up strong (20 x 0.45 um).
  A pull-down of 1 x 0.45 um let the falling base leave before the rising one
  arrived and c1 dipped 68 mV at slow_cold.
- The switched-base caps are cd1 scaled to six emitters (14 x 14 um), so each
  edge takes less charge from the rail.
- The rail divider runs at 0.4 mA (``rtg`` and ``rlg`` four times as wide,
  ``qdg`` Nx 4 at qd1's density) with a 30 x 30 um cap. A larger rail cap
  alone (55 x 55 um at 0.1 mA) still left a 23 mV dip, because the rail
  recovered in about 10 ns while the falling base drifted down on its own base
  current.

In those trials the largest dip of Q1's Vce over both edges fell to 11 mV at
slow_cold, 25 mV at slow_hot and under 8 mV at the other corners. The
``bias`` bench on the schematic (``signoff sim signoff/lna.toml bias
--schematic`` at each corner) then gave Q1's least Vce after the enable edge,
both GAIN edges included, as 0.845 V at slow_cold and 0.890 V at slow_hot.
The rail divider adds 0.4 mA to the supply current in both modes.
