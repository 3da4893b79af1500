Design review
=============

Each finding below is a failing case worked through the plan before any
circuit was designed, with only the specification and the plan as input. A
second reading of the plan added two cases (S1, S2), and a review of the
layout, model and datasheet plan added R9 to R13, and a review of the gain
step, tried on a copy of the extracted core, added R14 to R18, and a review of
the margin plan, tried on copies of the sign-off's own run folders, added R19
to R26, the noise testbench run at the corner crossings added C1, and a
transient of the supply's rise, not kept as a testbench, added C2. The table
keeps each finding with the fix that went into the circuit and the test or run
that covers it. A run named here is a make target or a ``signoff`` bench, and its
figures are in the page or report it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cascode base set as Vbe plus 100 uA through rppd left the lower HBT
       at 0.65 to 0.74 V (tt, fast_hot), the upper one at 1.53 V at 2.2 V and
       85 C, and the feed with 0.13 V of headroom at slow_cold.
     - serious
     - Each cascode base comes from an rppd divider (2.6k over 10.4k, rho
       0.8, 0.1 mA) onto a diode-connected npn13G2 (``rt1``, ``rl1``,
       ``qd1`` and their stage-2 twins).
     - ``bias`` at every corner in ``signoff run`` (rows vce_lower_min,
       vce_max); ``make bias-spread`` runs 20 mismatch samples at tt and VCC
       at 2.0, 2.1 and 2.2 V at every corner; ``make crossings`` runs the
       crossings that the corners do not hold (doc/crossings.rst).
   * - R2
     - An IREF sink of 50 kohm delivers 16 to 30 uA, or adds a current that
       follows VCC, so every stage current is wrong.
     - serious
     - Every testbench sinks an ideal 100 uA with 5 Mohm and 0.2 pF across
       it, through a 0 V meter.
     - ``bias`` prints ``iref_ua`` at every corner.
   * - R3
     - With EN low the cascode bases fell to 0 V, so Q2 and Q4 saw the whole
       supply, and after EN rose they took about 30 ns to come back.
     - serious
     - The dividers are always on. EN only gates the PMOS mirror's gate line
       (``mn0``, ``mp3``).
     - ``bias`` holds EN low for 10 ns, raises it, lowers it at 60 ns and
       takes vce_max over the whole record, at every corner.
   * - R4
     - The plan's gain budget summed to 18.2 dB against its own 20 dB, and
       slow_hot took S21 below 14 dB after extraction.
     - serious
     - The match was set for 22 dB at tt on the schematic, with Lc2 and Cout
       loading Q4, and slow_hot was part of the optimisation.
     - ``sparam`` at every corner in ``signoff run``; ``make friis``
       (doc/friis.rst) builds the Friis budget from block runs at tt and
       slow_hot.
   * - R5
     - Re(Zopt) = 50 ohm needs 8 to 11 emitters at up to 7 mA, the mirror
       needs a count divisible by four, and the current could pass 15 mA.
     - serious with R2
     - ``make technique`` set Jopt at 0.60 mA per emitter and Nx = 8, so
       stage 1 takes 4.8 mA and stage 2 5.4 mA.
     - ``make technique`` (doc/technique.rst); row idd_typ at tt.
   * - R6
     - Le's DC resistance sits only in Q1's emitter, so Q1 runs 7 to 15 %
       under four times Q5.
     - moderate
     - Q5 has 3.3 ohm of rppd in its emitter (three 10 ohm in parallel). This
       is 0.6 ohm under four times Le's 0.98 ohm because Q1 runs hotter than
       Q5, which raises its current by 2 to 4 %.
     - ``bias`` prints ``ratio_q1_q5`` and ``ratio_q3_q6`` at every corner.
       On the extracted core Ic(Q1)/Ic(Q5) is 4.01 to 4.16 and Ic(Q3)/Ic(Q6)
       4.00 to 4.21. Both leave 4 ± 3 % at fast_hot, and Ic(Q3)/Ic(Q6) at
       fast_cold too, because the mirror HBTs sit 0.09 to 0.29 V below the
       amplifier HBTs' Vce. Three attempts are recorded in
       doc/failures/mirror_ratio.rst, and the item stays in
       ``signoff/pending``.
   * - R7
     - Magic extracts no inductance, so the K row never sees 20 to 50 pH of
       route to a cascode-base decoupling cap, which can make the common-base
       output resistance negative.
     - moderate
     - Each cascode base has a 15 ohm rppd damping resistor (``rd1``,
       ``rd2``). Each load coil returns to its own decoupled node through
       20 ohm (``rs1``, ``cs1``, ``rs2``, ``cs2``). K stays above 1 with
       20 pH and falls below it with 50 pH at the cascode-base caps, so the
       drawn core must keep that route under 20 pH. This stays open in
       ``signoff/pending``.
     - ``make route-sweep`` (doc/route_inductance.rst): K and delta with 0,
       20 and 50 pH in series with every decoupling cap at fast_cold and
       tt.
   * - R8
     - The 100 ohm substrate returns of the coil model pull its Q at 60 GHz
       to 9 to 11.7, under the specification's 12.
     - moderate
     - Each coil's series resistance is solved for Q = 12 of the whole model
       (``python3 -m vband.coil``).
     - ``tests/test_coil.py``: Q = 12 ± 0.3 at 60 GHz and self-resonance
       above 150 GHz for every coil in ``design/lna_top.spice``, in ngspice.
   * - S1
     - With EN low the always-on dividers hold the cascode base near 1.8 V
       while Q1 carries no current, so Q2's Vbe collapses and Q1's collector
       floats up. Without a trickle current, ``bias`` gave 1.63 V across Q1
       at tt and failed to converge at fast_hot.
     - serious
     - ``rk1`` and ``rk2`` (rhigh, about 180 kohm from VCC to VB1 and VB2)
       keep about 30 uA in each cascode with EN low.
     - Row ``vce_lower_en_low`` of ``signoff/lna.toml``: Q1 and Q3 with EN
       low and settled, at most 1.5 V at every corner, from ``bias``.
   * - S2
     - K and delta come from the two ports, so a resonance of route
       inductance in Q4's base with Q3's collector capacitance could
       oscillate at a cascode's middle node without showing in K.
     - moderate
     - The case held for the first circuit, which oscillated with 20 pH
       through the shared VCC return of Lc1 and Lc2. The separate returns of
       R7 removed it. The enable-edge transient now decays with 0, 20 and
       50 pH, and no node impedance crosses zero reactance with a negative
       real part.
     - Row ``enable_ringing`` of ``signoff/lna.toml``: the ``enable`` bench
       steps the enable edge at 0.25 ps and holds the ringing at c1, c3 and
       the output in the last 2 ns under 1 mV at every corner. ``make
       route-sweep`` repeats the transient at fast_cold with 0, 20 and 50 pH
       and probes the driving-point impedance at c1 and c3 up to 300 GHz.
   * - R9
     - Once the core is drawn, the simulated netlist is flat (xs1/c1 becomes
       xs1_c1), and probes are renamed only for a cell instanced at the
       deck's top. The benches probed through ``lna_top``, so ngspice would
       stop with "no such vector" and every bias and enable row would fail.
     - serious
     - Every bench instances ``lna_core`` at its top level as ``xcore``, with
       the coils (``lna_coils``) beside it. Collector-emitter voltages come
       from node voltages.
     - Every bench was run once with ``signoff sim`` on the extracted core at
       tt before the whole ``signoff run``, which simulates the extracted
       core at every corner. Device probes are not renamed, so ``bias`` reads
       the HBT currents under their extracted names (xs1_xq1).
   * - R10
     - The planted circuit fault patched ``lna_stage1.sch`` only. With the
       layout key set, the simulated netlist comes from the drawing, so the
       fault would no longer move S11 and would be reported as not caught.
     - serious
     - The first fault swaps rd1's width and length in the leaf and in the
       layout script together, and its build remakes both (``make netlist
       layout``). The second types Lc2 in nanohenry in
       ``design/lna_coils.spice``, a level above the core.
     - Both ``[[fault]]`` entries of ``signoff/lna.toml`` in ``signoff run``
       on the drawn core (check faults passed): the first caught by row
       s11_band, the second by the model's row model_s21_60g (9.2 dB at
       slow_hot).
   * - R11
     - With inductance in the cd1 and cd2 loops only, K at fast_cold falls
       below 1 between 25 and 30 pH, and the 20 um rule bounds only one side
       of the loop.
     - serious
     - Each loop (base, rd, cd's top plate, its bottom plate and the ground
       back to the stage's emitter ground) is measured in the drawing, both
       sides, and printed by ``make layout``. The caps are 16 x 16 um and rd1
       and rd2 were raised to about 23 ohm, because the first drawing was
       unstable with its own loops (Cascode-base loop on the extracted core).
     - ``make route-sweep`` on the extracted core with 0, 1 and 1.5 times the
       measured loops of 14.2 and 14.7 pH (Route inductance at the decoupling
       caps). K must stay at least 1.5 at fast_cold with 1.5 times the loops,
       and is 11.9 there (7.6 with cd1's loop counted on to Le's gnd pin).
   * - R12
     - The route from Q1's emitter to the e1 pin adds to Le (31 pH), and Lm
       (34 pH) has routes at both ends. 20 pH more beside Le costs about 1 dB
       of S21 at slow_hot.
     - moderate
     - Q1's emitter lies under the e1 pin and Q3's base under b3. The routes
       are measured by ``make layout`` and the coil to be built is the tuned
       total less its routes.
     - The layout page lists each route and coil (Le's routes are 22.3 pH of
       its 28.2 pH, Lm's 19.1 of 27.4 pH). ``sparam`` at slow_hot on the
       extracted core in ``signoff run`` gives 16.2 dB of S21.
   * - R13
     - rb5 was one rhigh of 6.65 um against four times rb1's 1.6 um. Four
       drawn units merge to 6.4 um, outside LVS's 1 % on resistor size.
     - moderate
     - rb5 and rb6 are four series units of rb1's and rb2's size, in the
       schematic and in the drawing.
     - LVS of ``lna_core`` in ``signoff run signoff/lna_core.toml``; the bias
       ratios printed by ``bias`` at every corner.
   * - R14
     - Qs's collector routed to cdec would cross the core, 150 to 200 pH at
       1 pH/um. In low gain at fast_cold, with 1.5 times the base loops, K
       falls to 3.8 at 100 pH and -3.5 at 120 pH; at 300 pH the step is about
       4 dB. The extracted core has no inductance, so the low-gain K row alone
       would not see it.
     - serious
     - Qs's collector has its own node, vdump, with cdump under Qs returned
       to stage 1's emitter ground and fed from VCC through rdump (rppd).
       The loops of vdump, casb_hg and casb_lg are measured both sides.
     - ``make layout`` prints the loops of casb_hg, casb_lg and vdump;
       ``make route-sweep`` runs both modes at fast_cold and fast_hot with 1.5
       times every drawn loop, K at least 1.5 (Route inductance at the
       decoupling caps): K is at least 18.3 in high gain and 91.7 in low
       gain in its run of 2026-12-22. vdump's drawn loop, 35.0 pH, is over
       20 pH and stands in ``signoff/pending`` (Order of stage 1's row).
   * - R15
     - Each GAIN edge left both switched bases low for about 2 ns, so Q2a
       alone carried Q1's current, and the rising base drew its charge from
       casd1: Q1's Vce fell to 0.656 V at slow_cold for 8 to 13 ns, which a
       bias bench reading at 150 ns does not see.
     - serious
     - The inverters of ``design/lna_gain.sch`` switch make-before-break from
       one complementary pair, and their upper rail is a decoupled divider
       tap of its own (Gain switch edges).
     - ``bias`` toggles GAIN while enabled and while disabled at every corner
       in ``signoff run``; vce_lower_min and vce_max are taken over the whole
       record after EN has risen, GAIN edges included.
   * - R16
     - The plan put the low-gain 1 dB point about 12 dB above high gain's;
       at slow_hot it was 8.2 dB above, because Q1 compresses 0.5 dB already
       at -14 dBm.
     - moderate
     - The budget is at least 7 dB above high gain's, found on the
       transistors with a grid of 1 dB or finer.
     - ``make vce-drive`` in both modes at the five corners
       (Collector-emitter voltage under drive): in its run of 2026-12-22 the
       low-gain 1 dB point lies 7.9 (slow_hot) to 10.6 dB above high gain's.
       The low-gain compression row at -15 dBm in ``signoff run``.
   * - R17
     - The plan put the low-gain noise figure at about 10 dB; ``.noise`` on
       the modified core gave 10.7 to 14.3 dB.
     - moderate
     - The budget is 11 to 15 dB, printed and not binding.
     - ``noise`` with gain_high = 0 at every corner in ``signoff run``,
       printed as the stretch row low_gain_nf_60g_stretch (at most 15 dB).
   * - R18
     - Two inverters with their own thresholds (0.95 and 1.35 V) left both
       switched bases up for GAIN between 1.0 and 1.3 V, and GAIN and EN had
       no pull, so a floating pin had no defined state.
     - moderate
     - Both inverters are driven from one complementary pair; an rhigh
       pull-up on GAIN (floating is high gain) and an rhigh pull-down on EN
       (floating is disabled).
     - ``make ports`` sweeps GAIN and EN from 0 V to VCC at every corner and
       gives each pin's thresholds and floating state for the datasheet's
       ports table (Switching thresholds of GAIN and EN).
   * - R19
     - The sign-off simulates a capacitance-only extraction. With the five
       decoupling loops that the layout measured in series with their caps,
       S11 at fast_cold was -9.40 dB, the upper edge 63.69 GHz at slow_hot and
       S22 -9.85 dB at slow_cold (-9.51 dB in low gain). The c1 and c2
       branches were logged and not simulated.
     - serious
     - Every route that carries 60 GHz current and is not in series with a
       coil is logged by ``make layout`` with its place in the extracted
       netlist and put there in series as an inductance (Layout of the core,
       Logged routes). The damping of Q2a's and Q2b's bases fell from 23 to
       10 Ω and rsh2 from 280 to 200 Ω, and the coils were set again with the
       routes in (Routes of the core in the simulation).
     - The command bench ``routes`` in ``signoff run signoff/lna.toml``,
       rows routes_* at every corner in both gain modes: in the run of
       2026-12-24 at commit ``8d5e73f`` with 18 placed routes, S11 is at worst
       -12.58 dB, S22 -10.76 dB, the band 56.17 to 64.64 GHz and NF 5.72 dB.
       ``make tune-coils``, ``make coil-tolerance``, ``make route-sweep``,
       ``make crossings``, ``make vce-drive``, ``make noise-budget`` and
       ``make datasheet-curves`` simulate the same netlist. The sign-off's
       own sparam and noise rows still judge the core without its routes,
       which ``signoff/pending`` lists under a tool row.
   * - R20
     - cs1's return to stage 1's ground ran through the bus and a Metal2
       column, about 75 to 95 um in series with Lc1, and nothing logged it.
       10 pH there moved the upper edge at slow_hot from 64.02 to 61.57 GHz.
     - serious
     - cs1 and cs2 sit on their stages' grounds, each stage has a ground
       plane under its caps, and both returns are logged and simulated like
       the loops (Layout of the core).
     - The route log and the rows routes_*; the planted layout slip
       ``tests/faults/cs1_on_distant_bus.patch`` (cs1 back on the distant
       bus, a 90.9 pH return) is caught by routes_band_high in ``signoff
       run`` (61.93 GHz at slow_hot in the clean-clone run of ``.ci/run`` at
       commit ``f1c6ede`` on 2026-12-23).
   * - R21
     - NF at slow_hot was 5.98 dB against 6 dB. The upper devices and their
       base network gave 23 % of the output noise, as much as Q1.
     - serious
     - Q2a's and Q2b's damping resistors went from 23 to 10 Ω with the
       routes in. Lightening c1 further (the steering at the least area,
       rsh1) belongs to the margin work that follows.
     - ``make noise-budget`` at the five corners in both modes (Noise budget
       of the drawn core); the row routes_nf_60g. The rest is open with the
       margin work.
   * - R22
     - Every coil at 1.03 or 0.97 times moved the band edges by about 0.9 GHz,
       so a nominal band of 57 to 64 GHz cannot hold the tolerance.
     - serious
     - Open with the margin work: the budget is 56.0 and 65.0 GHz with the
       routes in.
     - ``make coil-tolerance`` with the routes in (Coil tolerance);
       ``coil_tolerance`` in ``signoff/pending``.
   * - R23
     - S22 failed at 0.97 times at the fast corners while the slow corners
       lost at 1.03 times, so moving Lc2 mends one end and spoils the other.
     - serious
     - rsh2 went from 280 to 200 Ω, which lowers the output network's Q. A
       two-element match belongs to the margin work.
     - The rows routes_s22_band and routes_low_gain_s22_band; ``make
       coil-tolerance``.
   * - R24
     - With the steering at half area, c1 falls by about 32 mV in low gain at
       slow_cold and Q1's Vce to about 0.794 V.
     - serious
     - Not yet met, because the steering keeps its area. The margin work
       raises stage 1's divider with the change.
     - Covered by the margin work that follows: ``bias`` over both modes
       (vce_lower_min) and ``make vce-drive``.
   * - R25
     - A coil Lx from Q1's collector to c1 outside the core would put 63 to
       107 pH of routes in series with the upper devices.
     - serious
     - Not yet met, because no Lx is drawn. If the margin work uses one, it
       is a drawn line to a c1 star point, logged and simulated like the
       branches of c1.
     - Covered by the margin work that follows: routes_gain_step and the
       route log.
   * - R26
     - The K evidence for removing the damping covered two loops only, and
       Q1's collector capacitance would resonate with a 60 pH line near 140
       to 165 GHz.
     - moderate
     - The damping of Q2a's and Q2b's bases is lowered, not removed, and K
       is held by short loops. ``make route-sweep`` scales every logged
       route and probes Q1's collector and c2 to 300 GHz.
     - ``make route-sweep`` with 1.5 times every logged route in both modes
       at fast_cold and fast_hot (Route inductance at the decoupling caps).
   * - C1
     - NF 6.03 dB at hbt_wcs_hot_2v0: slow HBTs, fast passives, 2.0 V, 85 °C.
     - moderate
     - rb1 and rb5's units 3.2 um long.
     - ``make crossings`` runs the noise testbench at every crossing (Corner
       crossings).
   * - C2
     - A VCC rise of a few ns takes Q2a, Q2b and Qs above 1.5 V before stage
       1's cascode bases are up.
     - moderate
     - Operating condition: VCC rises over 10 us or more.
     - No run: every testbench starts with VCC up.
