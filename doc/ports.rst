Switching thresholds of GAIN and EN
===================================

GAIN and EN are static CMOS inputs. GAIN drives a pair of HV inverters in
``lna_gain`` on VCC, whose complementary outputs switch the bases of Q2b and
Qs, so that GAIN high selects high gain and GAIN low steers 6 of stage 1's 8
upper emitters into vdump. EN gates the reference mirror in ``lna_bias``.
With EN low, mp3 holds the mirror gate at VCC and the bias is off. With EN
high, mn0 joins the mirror gate to the reference diode. Each pin has an rhigh
of 0.5 x 60 um (about 160 kohm), a pull-up to VCC on GAIN and a pull-down to
ground on EN, so an open GAIN selects high gain and an open EN disables the
bias.

Thresholds
----------

Each pin's state is read from the circuit at its DC operating point:

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - Pin
     - State
     - Pin at 0 V
     - Pin at VCC
   * - GAIN
     - Share of stage 1's current that Qs steers into vdump,
       Ic(Qs) / (Ic(Q2a) + Ic(Q2b) + Ic(Qs))
     - 0.73 to 0.75 (low gain)
     - 0 (high gain)
   * - EN
     - Supply current
     - 0.63 to 0.96 mA (disabled)
     - 13.2 to 14.1 mA (enabled)

The state is placed on a scale from 0, its value with the pin at 0 V, to 1,
its value with the pin at VCC, at the same corner. The pin reads low while
the state is at most 0.01 on this scale and high while it is at least 0.99.
The largest low input is the highest pin voltage up to which every reading
from 0 V is low, and the least high input is the lowest pin voltage from
which every reading up to VCC is high. Both are interpolated linearly between
the sweep points. Between the two the state is not defined, and for GAIN the
gain lies between the two modes. The pin voltage is taken at the pin, behind
the 1 kohm of the driver.

.. list-table:: Thresholds at each corner (V)
   :header-rows: 1

   * - Corner
     - GAIN, largest low input
     - GAIN, least high input
     - EN, largest low input
     - EN, least high input
   * - tt
     - 0.965
     - 0.969
     - 1.398
     - 1.497
   * - slow_cold
     - 0.925
     - 0.926
     - 1.264
     - 1.317
   * - slow_hot
     - 0.954
     - 0.957
     - 1.240
     - 1.389
   * - fast_cold
     - 0.973
     - 0.980
     - 1.551
     - 1.623
   * - fast_hot
     - 1.012
     - 1.021
     - 1.535
     - 1.710

Over the corners, GAIN must be at most 0.925 V for low gain and at least
1.021 V for high gain. EN must be at most 1.240 V to disable the bias and at
least 1.710 V to enable it. GAIN switches within 9 mV, since the two
inverters in series give a steep transfer. EN switches near VCC less a PMOS
threshold, where mp3 releases the mirror gate, and reads high once mn0 has
brought the gate down to the reference diode. Its least high input is
therefore 0.49 V below VCC at fast_hot, and a driver of EN must pull close to
VCC. The up and down sweeps agree within 0.04 mV, so neither pin shows
hysteresis.

Open pins
---------

.. list-table::
   :header-rows: 1

   * - Pin left open
     - Level
     - State, every corner
   * - GAIN
     - VCC (2.097 V at tt)
     - high gain
   * - EN
     - 0 V
     - disabled, at the supply current of EN low

Testbench
---------

``benches/datasheet/thresholds.sp`` has the fixture of the port testbench of
the datasheet: the supply through 0.5 nH and 0.2 ohm, the 100 uA IREF sink
with 5 Mohm and 0.2 pF across it, 50 ohm at RFIN and 50 ohm with 30 fF at
RFOUT. Each pin is driven through 1 kohm from a source that follows a
fraction of VCC, so one DC sweep from 0 to 1 in steps of 0.0005 (about
1 mV) covers 0 V to VCC at every corner. GAIN is swept up and down with EN at VCC, then EN with
GAIN at VCC. For each open pin its 1 kohm resistor is removed from the deck
and the operating point is taken with the other pin at VCC. The run fails if
ngspice finds an operating point by a transient, if a state moves by less
than half its nominal swing or the wrong way between 0 V and VCC, or if an
open pin reads anything other than the state above.

Run
---

The thresholds and open-pin states come from the run of 2026-12-23 of
``make ports`` (``benches/datasheet/thresholds.py extracted``) at commit
``608d7368f6``, on the extracted core with its logged routes in series
(``build/routed/lna_core.spice``) at the five sign-off corners (48 s with
the extraction, two runs side by side). It writes
``build/ports/thresholds.csv``. Every threshold is the same to the millivolt
as in the run of 2026-12-22 on the extracted core without its routes and
in an earlier run on the schematic netlist, from which the ranges of the two states in the first
table were read. The run on the extracted core prints the thresholds, not
the state values. ``make ports PORTS_NETLIST=schematic`` runs the same
testbench on the netlist of the schematic leaves.
