Collector-emitter voltage under drive
=====================================

The specification holds the collector-emitter voltage of every npn13G2 to at
most 1.5 V (row ``vce_max``). The sign-off judges that row in the ``bias``
testbench, which applies no signal. Under a large 60 GHz input the output
stage swings and the peak Vce rises, so this page gives the largest available
input power at 60 GHz for which every npn13G2 of the extracted core stays at
or below 1.5 V. It is found at fast_hot and fast_cold, the two corners at
2.2 V, where the quiescent Vce is highest.

Results
-------

================  ==========  ============  ============  ==========  ========
Corner            Largest     Worst         Peak Vce      Output      Gain
                  input       device        (V)           (dBm)       (dB)
                  (dBm)
================  ==========  ============  ============  ==========  ========
fast_hot          −16.0       Q4            1.4943        3.39        19.39
fast_cold         −22.5       Q4            1.4913        1.65        24.15
================  ==========  ============  ============  ==========  ========

The input is the power available from the 50 Ω source, the output the power
of the 60 GHz fundamental in the 50 Ω load, and the gain their ratio. One
step of 0.5 dB above each largest input, Q4 reaches 1.5079 V at fast_hot
(−15.5 dBm) and 1.5107 V at fast_cold (−22.0 dBm). Above those powers the
peak Vce of the worst device stays over 1.5 V up to the top of the grid.

Q4, the common-base HBT of stage 2, limits at both corners. Its collector
carries the swing of the Lc2 tank, while its emitter, held by its base,
swings much less, so Q4 takes most of the output swing. At −40 dBm its mean
Vce is 0.98 V at fast_hot and 1.04 V at fast_cold, because Vbe is larger at
−20 °C and pulls Q3's collector down. fast_cold therefore starts with 60 mV
less headroom and 3.8 dB more gain, and it reaches the limit at 6.5 dB less
input. Q3 and Q2 follow Q4 at higher power. At fast_cold, Q3 exceeds 1.5 V
from −14 dBm and is the worst device from −12 dBm (1.586 V), and Q2 exceeds
1.5 V from −12 dBm, while Q4's own peak falls again above −18 dBm. Q1, Q5,
Q6 and the two diodes qd1 and qd2 stay under 1.31 V over the whole grid.

The gain at −40 dBm is 21.50 dB at fast_hot and 25.31 dB at fast_cold. From
the transistors, it has dropped by 1 dB at −19.9 dBm input at fast_hot and at
−23.3 dBm at fast_cold (interpolated in dB between the powers of the grid).
At fast_cold the gain is therefore already 1.2 dB compressed when Q4 reaches
its limit, and at fast_hot 2.1 dB.

Testbench
---------

``benches/drive/drive.sp`` has the fixture of the ``function`` testbench:
the supply through 0.5 nH and 0.2 Ω, the 100 µA IREF sink with 5 MΩ and
0.2 pF across it, EN through 1 kΩ, a 60 GHz sine from a 50 Ω source into
rfin, and 50 Ω with 30 fF at the output. The extracted core and the coils of
``design/lna_coils.spice`` sit at the deck's top level. EN is at VCC from the
start, so the transient begins at the enabled operating point. The input is
set by ``pin_dbm``, the available power, and the source's open-circuit peak
voltage is sqrt(8 · 50 Ω · P).

Each npn13G2 is taken from the device list of the extracted netlist, with
its collector and emitter nets, and its Vce is the difference of the two node
voltages. These are the eight pairs of the ``bias`` testbench, and none is
missing from it.

===========  ==========  ============================  ================
Device       Extracted   Role                          Vce
===========  ==========  ============================  ================
Q1           Xs1_Xq1     stage 1, common emitter       xs1_c1 − e1
Q2           Xs1_Xq2     stage 1, common base          c2 − xs1_c1
Q3           Xs2_Xq3     stage 2, common emitter       xs2_c3
Q4           Xs2_Xq4     stage 2, common base          c4 − xs2_c3
Q5           Xbias_Xq5   mirror for Q1                 vb1 − xbias_e5
Q6           Xbias_Xq6   mirror for Q3                 vb2
qd1          Xs1_Xqd1    diode of stage 1's divider    xs1_dio1
qd2          Xs2_Xqd2    diode of stage 2's divider    xs2_dio2
===========  ==========  ============================  ================

Record and grid
---------------

Every run is a 10 ns transient with Gear integration, reltol 1e-4 and a step
of at most 0.25 ps (1/67 of a period), saved from 7.5 ns. The last 2 ns
(120 periods) are measured, 8 ns after the start. The peak Vce is the largest
value of a cubic spline through the saved points, evaluated at 64 points per
period. The output tone is the fundamental of ``v(out)`` over the same 120
periods. A run in which the peak Vce of any device differs by more than 5 mV
between the two halves of the window has not settled, and it fails the target
when it lies at or below the first power over the limit. The largest change
found was 0.93 mV (fast_cold, −16 dBm).

The grid runs from −40 to −10 dBm in 2 dB steps at both corners. Above the
last grid power within the limit, three more runs in 0.5 dB steps fill the
gap to the next, and the largest input is the highest power below the first
one over the limit. Near the limit, 0.5 dB moves Q4's peak by 14 to 20 mV.

The step limit matters. The deck was run by hand at fast_hot and −16 dBm with
the step limit changed, and Q4's peak came out at 1.4894 V with 1.04 ps,
1.4943 V with 0.25 ps (as recorded), 1.4957 V with 0.125 ps and 1.4978 V with
0.0625 ps. The trapezoidal method gave 1.4961 V with 0.25 ps. A first run of
the target with the 1.04 ps limit also gave the gain at −40 dBm 0.5 to 0.6 dB
low at both corners. The peaks in the table may
therefore read up to about 4 mV low. At fast_hot the finest step still keeps
Q4 under 1.5 V at −16 dBm. fast_cold was not run again, but its margin at
−22.5 dBm (8.7 mV) is more than twice that change.

Runs
----

The figures come from ``make vce-drive``, run on 2026-12-22, which draws and
extracts the core and runs ``python3 benches/drive/run.py``. The script
executes 38 ngspice runs, two at a time with one thread each, and took
16 minutes. Each run has its own folder
``build/drive/<corner>_<power>dBm`` with ``deck.sp``, ``ngspice.log`` and
``drive.raw``. The tables printed per corner give the output power, gain and
peak Vce of every device at every power, and ``build/drive/results.csv``
holds the same with the source's peak voltage, the worst device, the
settling change and the verdict. The script exits non-zero when a run fails,
when the source does not deliver the grid power within 0.01 dB, when a
deciding run has not settled, and when no crossing of 1.5 V lies in the grid
at either corner.

Only fast_hot and fast_cold are run. The slow corners and tt (2.0 and
2.1 V), the crossings, mismatch and frequencies other than 60 GHz are not
run.
