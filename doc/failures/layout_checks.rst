Rule faults met while drawing the core
======================================

Each of these but TM2.bR was reported by the kit's DRC deck in ``signoff run
signoff/lna_core.toml`` and fixed in ``layout/lna_core.tcl`` or in the marking
step ``layout/mark_layers.py``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Rule
     - Cause
     - Fix
   * - M4.c1, M5.c1, V3.c1, V4.c1, TV1.d
     - Magic draws a via only as large as its cuts, so the metal around a
       stack had no enclosure.
     - ``via_stack`` paints every metal over the rectangle and sets the cuts
       in by each via's enclosure (0.06 um for Via1 to Via4, 0.35 um for
       TopVia1). A via that does not fit stops the build, because Magic would
       otherwise leave it out without a word.
   * - TM2.b
     - A stack ending 0.1 um short of a pin left a TopMetal2 notch.
     - Stacks run to the pin's edge.
   * - Pad.fR_TM2
     - Magic draws the pad marker at the passivation opening, so the
       TopMetal2 rim counted as a 2.1 um exit.
     - The marking step draws the marker over the whole pad metal, as the
       kit's own bondpad does.
   * - npnG2.d1
     - rd1's poly was 0.85 um from Q2's TRANS layer (0.9 um needed).
     - rd1 was moved out.
   * - M5.f
     - The cd1 feed stack ran 18.5 um beside cd1's bottom plate at 0.21 um,
       where 0.6 um applies past 10 um of parallel run.
     - The feed is two stacks of under 10 um each.
   * - pSD.b, EXTB.c
     - Substrate taps and rhigh units sat 0.11 to 0.42 um from an HBT's
       Activ ring, close enough for the pSD layers to clash without merging.
     - Taps sit 0.6 um from the ring and the units were raised.
   * - NW.e1
     - The thick-oxide well tap of the PMOS row had 0.5 um of NWell around
       it, where 0.62 um is needed.
     - The NWell's edge was raised.
   * - M1.b
     - A 0.15 um notch between the en via stack and its connector.
     - The connector has the stack's width.
   * - M1.f, M2.f, M3.f, M4.f
     - The first ground planes under the caps stood 0.25 to 0.47 um from the
       damping resistors' feed columns and near heads, where 0.6 um applies beside
       metal wider than 5 um.
     - Every plane keeps 0.6 um from other nets.
   * - V1.b, V2.b, V3.b, V4.b, V1.b1
     - A plane's via array met the tap bar's along the bar's edge, and Magic
       set the two arrays' cuts out of step there.
     - ``ground_plane`` keeps its vias 0.6 um inside the plane's edge, and
       the bridge under rd2's foot carries metal without vias.
   * - (LVS) casd1 on ground with rd1 swapped
     - The plane under cs1 reached x = 197.6 um on Metal1, where rd1 drawn with
       w and l swapped ends its far head, in the planted swapped-resistor
       fault.
     - The plane's Metal1 starts at x = 200.3 um, Metal2 alone reaching over
       to cdh's plane.
   * - (LVS) rhigh and rppd not devices
     - Magic's GDS leaves EXTBlock off both resistor types and nSD off
       rhigh, and resistors flattened into the cell could not be found by the
       marking step.
     - Resistors stay as cell instances, and the marking step adds EXTBlock
       and nSD over every resistor cell.
   * - TM2.bR
     - The rfin strip, 10 um wide, stood 2 um from the upper ground pad over
       60 um and 2 um from rf1's strip, also 10 um wide, over 102.5 um, where
       5 um applies beside TopMetal2 wider than 5 um over more than 50 um of
       run. A DRC run outside this project's sign-off reported both, at
       (61, 270) and (73, 248.75) um; the deck as ``signoff run
       signoff/lna_core.toml`` runs it here gave no item.
     - The rfin strip and pin moved 3 um right and rf1's strip and pin, cin
       and its TopMetal1 link 6 um right, so both gaps are 5 um. rfin's route
       grew by 3 um, which Lesd's coil to build gives back.
