Behavioural model
=================

``model/lna.va`` is a Verilog-A model of the enabled LNA with its coils, for
receiver-level simulation in ngspice. ``make model`` compiles it with OpenVAF
into ``build/model/lna.osdi``. It has three terminals (``rfin``, ``rfout``,
``gnd``) and holds one corner at a time, so each corner has its own parameter
card, fitted from transistor runs of the extracted core at that corner. The
model has no supply, IREF or EN pin, and draws no DC current.

Equations
---------

The input is a pad shunt and a series branch to ground::

    Zin = j w lp  ||  1 / (j w cp)  ||  (rs + j w ls + 1 / (j w cs))

The voltage across ``cs`` stands for Q1's base-emitter voltage. It drives a
unit-conductance band-pass resonator at ``f0`` with quality factor ``q``::

    v_res = v_cs / (1 + j q (f / f0 - f0 / f))

and the output current compresses as a tanh::

    i_out = isat * tanh(gm * v_res / isat)

``i_out`` is drawn out of an output tank of ``rout``, ``lout`` and ``co`` in
parallel, which reaches ``rfout`` through ``cout``. The model is unilateral:
the S12 of the extracted core with its routes, read from the ``model`` bench's
``core_sparam.raw`` of the sign-off run of 2026-12-24 at commit ``8d5e73f``, is
below -60 dB from 50 to 70 GHz at every corner.

Noise is an uncorrelated pair at ``rfin``: a voltage of density ``vn2`` in
series with the pin and a current of density ``in2`` across it. Both are
white, so the model's noise figure does not change with frequency. Its
resistors are noiseless. With a 50 ohm source::

    F = 1 + (vn2 + in2 * 50^2) / (4 k T0 50),   T0 = 290 K

The inductors are written as ``V <+ L ddt(I)`` on named branches, and the
model uses ``ddt`` and internal nodes only, because OpenVAF is continuous-time.

Fit
---

The ``model`` bench of ``signoff/lna.toml`` (``benches/model/run.py``) fits
the card at each corner and then simulates the model alone. It runs three
transistor simulations through the netlists that signoff gives it, which are
the extracted core with the coil models:

* ``.sp`` from 50 to 70 GHz in 81 points, with the noise parameters, on the
  fixture of the ``sparam`` testbench,
* ``.noise`` from 58 to 62 GHz on the fixture of the ``noise`` testbench,
* 60 GHz tones of -40, -27, -24, -21, -18 and -15 dBm available power from
  50 ohm, each a 1.2 ns transient whose last 20 periods are read
  (``benches/model/drive.sp``).

``vband/model.py`` then fits the card in five steps. Each least-squares fit
works on the logarithm of its values, so they stay positive, and starts from
several scaled copies of a typical card. Points from 57 to 64 GHz count twice.

1. ``lp``, ``cp``, ``rs``, ``ls`` and ``cs`` on the complex S11 from 50 to
   70 GHz.
2. ``rout``, ``lout``, ``co`` and ``cout`` on the complex S22, with the
   mixer's 30 fF across the port taken as part of the testbench.
3. ``gm``, ``f0`` and ``q`` on the S21 magnitude in dB, with the ports held.
4. ``vn2 = 4 k T Rn`` from the Rn of ``.sp`` at 60 GHz (referred to the
   corner's temperature T, as ngspice gives it), and ``in2`` so that the
   noise figure from a 50 ohm source equals the one from ``.noise``, referred
   to 290 K. Where Rn alone would exceed that figure, ``vn2`` takes all of it.
5. ``isat`` on the gain loss of the tones that lie between 0.2 and 3 dB of
   compression, relative to the -40 dBm tone.

A fit is refused, and the bench fails, when a port misses its reflection by
more than 0.08 rms, when the gain misses the magnitude of S21 by more than 1 dB in
57 to 64 GHz, or when the -40 dBm tone is compressed by more than 0.05 dB in
the fitted model. The model's card is written to ``model.spice`` in the run
folder, and ``benches/model/model.sp`` simulates it with the same fixtures
(S-parameters, noise, and tones from -40 to -4 dBm).

In the run of ``signoff sim signoff/lna.toml model -j 3`` of 2026-12-24 at
commit ``8d5e73f``, three corners at a time beside two other runs, a corner
took 1 min 13 s (fast_hot) to 1 min 27 s (slow_hot).

Agreement
---------

The rows ``model_s21`` (the specification's: the model's S21 at 60 GHz within
1 dB of the transistors') and ``model_s21_60g`` (the project's, at least
14 dB) are judged on the model's runs at every corner of each ``signoff run
signoff/lna.toml``. The bench also prints, for the model and for the core, the
worst S11 and S22 from 57 to 64 GHz, the noise figure at 60 GHz and the input
and output 1 dB points, which bind nothing. The 1 dB points are interpolated
on the tone grids, which are 1 dB apart for the model and 3 dB apart for the
transistors. The agreement of the present fit at each corner is the
datasheet's Model table, and each corner's figures stand in ``command.log``
beside the card that the bench writes (Use).

The noise figures agree at 60 GHz by construction. Away from it the model's
stays flat, while the core's rises across the band (Datasheet, section
S-parameters and noise figure).

.. figure:: datasheet_model.png
   :width: 650

   S21 and S11 of the extracted core and of the model fitted at each corner,
   drawn by ``make linearity``

Fitted cards
------------

The cards below are those that the ``model`` bench of ``signoff run
signoff/lna.toml`` of 2026-12-24 at commit ``8d5e73f`` wrote, rounded. The run
of ``signoff sim signoff/lna.toml model -j 3`` at the same commit, whose
figures the datasheet's Model table gives, wrote the same cards. A card at
full precision is the bench's ``model.spice`` (Use); a card of another commit
is the one that its own run writes.

.. list-table::
   :header-rows: 1

   * - Corner
     - lp (pH)
     - cp (fF)
     - rs (ohm)
     - ls (pH)
     - cs (fF)
     - rout (ohm)
     - lout (pH)
     - co (fF)
     - cout (fF)
     - gm (mS)
     - f0 (GHz)
     - q
     - vn2 (1e-19 V²/Hz)
     - in2 (1e-22 A²/Hz)
     - isat (mA)
   * - tt
     - 145.8
     - 66.3
     - 34.17
     - 220.4
     - 38.2
     - 139.1
     - 91.4
     - 43.9
     - 82.5
     - 190.5
     - 62.05
     - 3.770
     - 4.588
     - 2.998
     - 9.64
   * - slow_cold
     - 170.5
     - 62.6
     - 32.12
     - 206.4
     - 45.3
     - 128.5
     - 87.2
     - 50.9
     - 99.7
     - 208.9
     - 59.39
     - 3.726
     - 4.659
     - 3.046
     - 8.87
   * - slow_hot
     - 202.4
     - 57.5
     - 31.95
     - 193.3
     - 53.5
     - 124.4
     - 89.9
     - 48.0
     - 98.9
     - 154.8
     - 58.79
     - 3.493
     - 7.905
     - 5.603
     - 8.02
   * - fast_cold
     - 152.6
     - 62.4
     - 36.46
     - 211.5
     - 33.9
     - 144.6
     - 95.6
     - 37.8
     - 70.8
     - 276.7
     - 65.15
     - 3.970
     - 2.953
     - 1.741
     - 12.22
   * - fast_hot
     - 156.2
     - 61.7
     - 36.18
     - 212.7
     - 36.5
     - 143.4
     - 96.4
     - 36.9
     - 70.6
     - 191.5
     - 64.86
     - 3.804
     - 4.707
     - 3.142
     - 11.77

The input network is a fit of S11 over 20 GHz and not a physical extraction,
so ``lp`` is not Lesd: it moves from 146 to 202 pH over the corners, while the
match it gives moves little.

Use
---

A card from ``build/signoff/lna.sim.model/spec/model/CORNER/model.spice`` (or
the ``lna`` folder after ``signoff run``) is included in a deck, and
``pre_osdi`` loads the compiled model in the control section::

    .include model.spice
    nlna rfin rfout 0 lna_fit

    .control
    pre_osdi build/model/lna.osdi
    ...

The model holds the LNA as fitted from 50 to 70 GHz. Out of that range it
keeps the shapes of its networks and has no stability information. It does
not hold the enable, the supply current, AM-PM conversion or any effect of the
supply voltage other than that of its corner.
