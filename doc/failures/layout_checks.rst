Rule faults met while drawing the core
======================================

Each of these was reported by the kit's DRC deck in ``signoff run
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
   * - (LVS) rhigh and rppd not devices
     - Magic's GDS leaves EXTBlock off both resistor types and nSD off
       rhigh, and resistors flattened into the cell could not be found by the
       marking step.
     - Resistors stay as cell instances, and the marking step adds EXTBlock
       and nSD over every resistor cell.
