Linearity
=========

Gain against input power, the 1 dB compression point and the two-tone
third-order intercept come from the Verilog-A model (doc/model.rst), fitted
at each corner by the ``model`` bench. A transistor run of the extracted core
long enough for a two-tone intercept would take many minutes a corner, while
the model takes seconds. ``make linearity`` runs ``signoff sim
signoff/lna.toml model`` at the five corners and then
``benches/model/linearity.py``, which simulates each fitted card with
``benches/model/linearity.sp``:

* one 60 GHz tone from 50 ohm, from -40 to 0 dBm available power, each a
  1.2 ns transient whose last 20 periods are read,
* two tones of equal power at 60.0 and 60.1 GHz, at -40, -35 and -30 dBm
  each, read over one 10 ns beat period after 2 ns of settling. The third-order
  products at 59.9 and 60.2 GHz are averaged.

The load is 50 ohm with the mixer's 30 fF. The ``model`` bench fits each card
from transistor runs of the extracted core with its logged routes in series
and the coil models. The figures below are from the run of 2026-12-24 at
commit ``8d5e73f`` of the two steps of ``make linearity``, with ``signoff
sim`` given ``-j 3`` (2 min 43 s beside two other runs) and then
``benches/model/linearity.py`` (16 s, ``build/linearity/linearity.csv``).

Results
-------

Every figure in this table is from the model, except the column marked core,
which is the 1 dB point of the extracted core's own tones (six powers 3 dB
apart, run by the ``model`` bench) for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - Input P1dB, core (dBm)
     - IIP3 (dBm)
     - OIP3 (dBm)
   * - tt
     - 22.10
     - -22.9
     - -1.8
     - -22.9
     - -14.0
     - 8.1
   * - slow_cold
     - 21.48
     - -23.4
     - -2.9
     - -23.1
     - -14.5
     - 6.9
   * - slow_hot
     - 17.28
     - -20.2
     - -3.9
     - -20.0
     - -11.3
     - 5.9
   * - fast_cold
     - 24.91
     - -23.5
     - 0.4
     - -23.5
     - -14.6
     - 10.3
   * - fast_hot
     - 21.38
     - -20.3
     - 0.0
     - -20.4
     - -11.4
     - 9.9

The intercepts are taken at -40 dBm a tone. At -35 and -30 dBm they move by
less than 0.4 dB, and the third-order products rise 3 dB for each dB of input,
as a cubic term gives. IIP3 lies 8.9 dB above the input 1 dB point at every
corner, close to the 9.6 dB of a pure cubic.

The fitted saturation current ``isat`` runs from 8.0 mA at slow_hot to
12.2 mA at fast_cold, so the output 1 dB point is lowest at slow_hot, while
the input 1 dB point is lowest at fast_cold, where the gain is highest.

.. figure:: datasheet_gain.png
   :width: 600

   Gain against input power at 60 GHz, model (lines) and extracted core (dots)

At -15 dBm, where the core has lost 2.9 to 5.0 dB of gain, the model's loss
is within 0.5 dB of the core's at every corner.
