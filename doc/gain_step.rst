Gain step
=========

The gain step serves strong-signal reception. In high gain the input 1 dB
point is set mostly by stage 2, where Q4's collector swing approaches its bias
current, so a step after Q3 would lower the output and leave the input 1 dB
point where it is. The step is therefore made in stage 1, by steering current
at the cascode's middle node c1.

Steering
--------

Q1's upper device is split into Q2a (Nx = 2) and Q2b (Nx = 6), both with their
collectors on c2. Qs (Nx = 6) takes its emitter from c1 as well and dumps its
collector into vdump.

=========  ===========  =====  ==============  ==================
Mode       On           Off    Current to c2   Step
=========  ===========  =====  ==============  ==================
high gain  Q2a, Q2b     Qs     all             0 dB
low gain   Q2a, Qs      Q2b    2 of 8 parts    -12.0 dB by area
=========  ===========  =====  ==============  ==================

In both modes eight upper emitters share Q1's current at one density, so c1,
Q1's Vce, the input match and the supply current do not move between modes,
and the step is an emitter ratio that holds over process and temperature. In
low gain stage 2 sees 12 dB less signal, so Q1's own swing sets the input
1 dB point.

vdump is decoupled by ``cdump`` (16 x 16 um) beside Qs, whose bottom plate
returns to stage 1's emitter ground, and is fed from VCC through ``rdump``
(6.5 ohm). It never joins vs1, which is Lc1's return, and never runs to
``cdec``, because an inductive collector return makes Qs's common-base stage
unstable in low gain.

Switch
------

Q2a's base stays on cas1. The bases of Q2b and Qs (casb_hg, casb_lg) each have
a 14 x 14 um cap_cmim, the cascode-base decoupling of cas1 scaled to six
emitters, behind a damping resistor: about 10 ohm at Q2b (``rdh``), whose base
network adds to stage 1's noise in high gain, and about 23 ohm at Qs
(``rdl``). ``lna_gain`` drives them:

- GAIN goes through one complementary pair of HV inverters on VCC (``mpa``,
  ``mna``, ``mpb``, ``mnb``), so both drivers switch at one threshold. An
  rhigh pull-up (``rpu``) makes an open GAIN select high gain.
- The rail is a divider of its own (``rtg``, ``rlg`` onto ``qdg``) at the
  ratio of stage 1's, so it sits at the cascode-base level. It runs at 0.4 mA
  with a 30 x 30 um cap (``crail``), so that it recovers within a few
  nanoseconds from the charge that a rising base takes. It is not casd1, which
  would pull Q2a's base and c1 down at every edge.
- Each driver pulls its base up from the rail with a strong PMOS (20 x
  0.45 um) and down to the park node, the rail divider's diode, with a weak
  PMOS (0.5 x 1 um). A PMOS pull-down has its full gate drive at the park
  level, where an NMOS with its source there would barely conduct. An off base
  stops about 0.35 V below the rail, where the off HBT carries nothing.

The switch is make-before-break. The rising base is up within about 2 ns,
while the falling one leaves over several nanoseconds, so Q2a never carries
Q1's current alone and c1 does not dip. The failure that set these sizes is
described in the note Gain switch edges.

Figures
-------

The step, the low-gain match, band, K and noise figure, the supply current
and the Vce rows are in the datasheet, section Results, from ``signoff run
signoff/lna.toml`` of 2026-12-24 at commit ``8d5e73f``. The ``bias`` testbench toggles GAIN while enabled and while
disabled, and its two Vce rows are taken over its whole record after EN has
risen, GAIN edges included. The two low-gain rows at −15 dBm are judged there
on the core without its routes, whose 60 GHz gain is not the silicon's, so
they are not the circuit's figures. The compression and Vce of both modes over
a wide input range are in Collector-emitter voltage under drive.
