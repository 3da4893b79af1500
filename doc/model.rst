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
parallel, which reaches ``rfout`` through ``cout``. The model is unilateral
(the extracted core's S12 is below -53 dB from 50 to 70 GHz at every corner).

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

The bench takes about 40 s a corner.

Agreement
---------

``signoff sim signoff/lna.toml model`` (run by ``make linearity``) gave the
figures below. The rows ``model_s21`` (the specification's, within 1 dB) and
``model_s21_60g`` (the project's, at least 14 dB) are judged on them at every
corner. S11, S22, the noise figure and the 1 dB compression point are printed
beside the transistors' and bind nothing. The 1 dB points are interpolated on
the tone grids, which are 1 dB apart for the model and 3 dB apart for the
transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 60 GHz, model / core (dB)
     - Error (dB)
     - Worst S11, model / core (dB)
     - Worst S22, model / core (dB)
     - NF 60 GHz, model / core (dB)
     - Input P1dB, model / core (dBm)
   * - tt
     - 21.58 / 21.61
     - 0.028
     - -12.14 / -11.89
     - -13.09 / -13.17
     - 3.92 / 3.92
     - -22.09 / -22.18
   * - slow_cold
     - 20.44 / 20.43
     - 0.009
     - -10.54 / -10.69
     - -10.63 / -11.00
     - 3.94 / 3.94
     - -22.01 / -21.82
   * - slow_hot
     - 16.17 / 16.15
     - 0.012
     - -10.16 / -10.52
     - -11.36 / -11.66
     - 5.67 / 5.67
     - -18.83 / -18.66
   * - fast_cold
     - 25.26 / 25.30
     - 0.039
     - -11.59 / -11.56
     - -10.44 / -10.31
     - 2.77 / 2.77
     - -23.29 / -23.59
   * - fast_hot
     - 21.45 / 21.48
     - 0.035
     - -12.88 / -12.90
     - -10.54 / -10.40
     - 4.04 / 4.04
     - -19.96 / -20.14

The noise figures agree at 60 GHz by construction. Away from it the model's
stays flat, while the core's is 0.05 to 0.2 dB lower at 57 GHz and 0.1 to
0.45 dB higher at 64 GHz (Datasheet, section S-parameters and noise figure).
The model's worst S11 in the band is within 0.4 dB of the core's, and its S11
at any one frequency of the band within 1.0 dB. Its S21 stays within 0.12 dB
of the core's from 57 to 64 GHz and within 0.41 dB from 50 to 70 GHz.

.. figure:: datasheet_model.png
   :width: 650

   S21 and S11 of the extracted core and of the model fitted at each corner,
   drawn by ``make linearity``

Fitted cards
------------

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
     - isat (mA)
   * - tt
     - 161
     - 68.7
     - 27.0
     - 249
     - 38.1
     - 145
     - 90.2
     - 44.9
     - 76.0
     - 154
     - 61.08
     - 3.28
     - 9.72
   * - slow_cold
     - 291
     - 58.3
     - 22.2
     - 210
     - 52.5
     - 133
     - 87.2
     - 50.4
     - 90.4
     - 180
     - 58.37
     - 3.12
     - 9.02
   * - slow_hot
     - 404
     - 53.5
     - 21.9
     - 192
     - 64.0
     - 129
     - 90.1
     - 47.4
     - 89.5
     - 136
     - 57.94
     - 2.95
     - 8.09
   * - fast_cold
     - 129
     - 75.8
     - 28.9
     - 268
     - 30.1
     - 158
     - 94.5
     - 39.2
     - 64.1
     - 201
     - 63.94
     - 3.58
     - 12.43
   * - fast_hot
     - 145
     - 70.2
     - 29.5
     - 257
     - 33.5
     - 154
     - 96.0
     - 37.7
     - 64.5
     - 146
     - 63.81
     - 3.41
     - 12.02

The input network is a fit of S11 over 20 GHz and not a physical extraction,
so ``lp`` moves far from Lesd across the corners while the match it gives
moves little.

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
