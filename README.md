# amber-vband

amber-vband is a 60 GHz low-noise amplifier for the receive path of a 57 to
64 GHz WLAN radio in IHP SG13G2. It contains the ground-signal-ground RF pad,
a shunt-coil ESD path behind a cap_cmim DC block, two npn13G2 cascodes with
the simultaneous noise and power match, their 4:1 mirror bias with an enable,
and a switched gain step of about 11 dB for strong signals, all at transistor
level. The coils are lumped 2-pi models with a Q of 12, outside the drawn core.

```
                          VCC ─ 20 Ω ─ vs1 ─ cs1       VCC ─ 20 Ω ─ vs2 ─ cs2
                                        │                            │
                                   Lc1 ∥ rsh1                   Lc2 ∥ rsh2
                                        │                            │
 RFIN pad ─┬─ Cin ── Lb ──●── Q1 ─ c1 ─┬─ Q2a ─┬─ c2 ── Cm ── Lm ──●── Q3 ─ Q4 ─●── Cout ── RFOUT
           │              │    │       ├─ Q2b ─┘                  │        │ rd2
         Lesd           2.5k   Le      └─ Qs ── vdump ─ cdump     2.5k      divider
           │            rhigh  │         (VCC through rdump)      rhigh     onto qd2
          GND             │   GND                                  │
         lna_bias (IREF, EN): PMOS mirror 12x and 13.5x ── Q5 and Q6 (Nx 2) ── VB1, VB2
         lna_gain (GAIN): one complementary pair ── drivers from a rail of its own ── bases of Q2b and Qs
```

Q1 (Nx = 8) runs at the cascode's minimum-noise density of 0.60 mA per
emitter, where Re(Zopt) at 60 GHz is 56 ohm (doc/technique.rst), and its upper
device is split into Q2a (Nx = 2) and Q2b (Nx = 6), so that in high gain the
cascode is the one the technique sized. Le and Lb set the input match and
absorb the pad, Lesd and Cin. Stage 2 runs at 5.4 mA. Each cascode base is held
by an rppd divider onto a diode, which stays on with EN low, and is decoupled
by a cap_cmim behind a damping resistor (10 ohm at Q2a and Q2b, whose base
network adds to stage 1's noise, 23 ohm at Qs and Q4), which with the short
drawn loops keeps the common-base stages stable. Each load coil returns to its
own decoupled node, fed from VCC through 20 ohm, so the two stages share no
supply impedance at 60 GHz. A resistor across each load coil flattens the band
over the corners, and Lc2, its resistor and Cout match the output to 50 ohm.

The gain step steers current at stage 1's middle node c1 (doc/gain_step.rst).
In high gain Q2a and Q2b pass Q1's current to the load. In low gain Q2b is off
and Qs (Nx = 6) takes its place, dumping six eighths of the current into
vdump, a node of its own that is decoupled beside Qs and fed from VCC through
6.5 ohm. Eight upper emitters share Q1's current at one density in both modes,
so c1, Q1's Vce, the input match and the supply current stay as they are, and
the step is an emitter ratio (12 dB by area). The bases of Q2b and Qs are
switched by a leaf of their own between a rail at the cascode-base level and a
park node about a Vbe lower, with a strong pull-up and a weak pull-down, so the
rising base is up before the falling one leaves.

The core is drawn in Magic by `layout/lna_core.tcl` (doc/layout.rst). Magic
extracts capacitance only, so the layout script logs every route that carries
60 GHz current with its place in the extracted netlist, at 1 pH/um, and every
figure below comes from the extracted netlist with those routes in series
(18 routes, 590 pH in all, most of it in the supply and rail decoupling loops)
and the coil models beside it.

![drawn core](doc/lna_core.png)

## Ports

| port | kind | use |
|---|---|---|
| RFIN | RF input | signal pad of the GSG, 50 ohm, AC-coupled inside |
| RFOUT | RF output | AC-coupled, drives 50 ohm and the next mixer's 30 fF |
| VCC | supply | 2.0 to 2.2 V. VCC rises from 0 V over 10 us or more. |
| GND | ground | pad grounds and core ground |
| IREF | bias input | 100 uA drawn out of the pin |
| EN | static input | high (VCC) enables the bias, and low (0 V) or open (rhigh pull-down) disables it |
| GAIN | static input | high (VCC) or open (rhigh pull-up) selects high gain, and low (0 V) selects low gain |

## Results

The figures come from `signoff run signoff/lna.toml` of 2026-12-24 at commit
`8d5e73f`. The sign-off takes no inductor in a project's own extraction, so
the command benches `routes` and `routes_tone` (`benches/routes/run.py`) put
every logged route in series into the extracted core that the sign-off gives
them and run the sign-off's `sparam`, `noise` and `function` decks on it. Their
rows `routes_*` hold the specification's limits at every corner in both gain
modes. The sign-off's own rows on those decks judge the core without its
routes, which is not the circuit the silicon will have, and seven of them miss
there; they stand in `signoff/pending` as tool rows beside the routed rows
that stand in for them. The DC and edge rows (supply current, Vce, ringing)
come from the sign-off's own benches on the core without its routes, where a
route is a short at DC. The two low-gain −15 dBm rows are judged by the
sign-off's own bench on that same core, whose 60 GHz gain is not the
silicon's, so they are not the circuit's figures. Low gain is the same decks
with GAIN at 0 V. Corners are tt (2.1 V, 27 C), slow_cold and
slow_hot (ss, wcs, 2.0 V, -20 and 85 C) and fast_cold and fast_hot (ff, bcs,
2.2 V, -20 and 85 C).

| figure | limit | high gain, tt | high gain, worst | low gain, tt | low gain, worst | source |
|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 14 dB in high gain | 22.14 dB | 17.29 dB, slow_hot | 10.71 dB | 6.50 dB, slow_hot | extracted layout with routes |
| gain step, S21 high minus low at 60 GHz (own row) | 10 to 14 dB | 11.44 dB | 10.79 dB, slow_hot | | | extracted layout with routes |
| S11, 57 to 64 GHz | at most −10 dB | −14.96 dB | −12.58 dB, fast_cold | −18.02 dB | −13.55 dB, fast_cold | extracted layout with routes |
| S22, 57 to 64 GHz (own row) | at most −10 dB | −13.09 dB | −10.76 dB, slow_cold | −13.36 dB | −10.76 dB, slow_cold | extracted layout with routes |
| noise figure at 60 GHz | high gain at most 6 dB (stretch 5); low gain stretch 15 dB | 3.99 dB | 5.72 dB, slow_hot | 11.41 dB | 13.39 dB, slow_hot | extracted layout with routes |
| lower −3 dB edge | at most 57 GHz | 53.56 GHz | 56.17 GHz, fast_cold | 53.77 GHz | 56.19 GHz, fast_cold | extracted layout with routes |
| upper −3 dB edge | at least 64 GHz | 67.87 GHz | 64.64 GHz, slow_hot | 70.10 GHz | 66.79 GHz, slow_hot | extracted layout with routes |
| least K, 1 to 150 GHz | above 1 | 84.8 | 52.3, slow_cold | 201.8 | 104.0, fast_cold | extracted layout with routes |
| largest abs(delta), 1 to 150 GHz | below 1 | 0.795 | 0.828, fast_cold | 0.789 | 0.825, fast_cold | extracted layout with routes |
| transient gain, −40 dBm at 60 GHz | at least 14 dB | 21.9 dB | 16.7 dB, slow_hot | | | extracted layout with routes |
| S21 at 60 GHz, 20 mismatch samples at tt | at least 14 dB | 21.55 dB least | | | | extracted layout with routes |
| supply current at tt | at most 15 mA | 13.49 mA | | 13.50 mA | | extracted layout |
| largest npn13G2 Vce: EN low, EN edges, enabled, GAIN toggled (both modes) | at most 1.5 V | 1.19 V | 1.32 V, fast_hot | | | extracted layout |
| least lower-HBT Vce, enabled, GAIN toggled (both modes) | at least 0.8 V | 0.959 V | 0.835 V, slow_cold | | | extracted layout |
| Q1 and Q3 Vce, EN low and settled (own row) | at most 1.5 V | 1.14 V | 1.27 V, fast_hot | | | extracted layout |
| ringing after the enable edge, last 2 ns (own row) | at most 1 mV | 0.0011 mV | 0.0019 mV, slow_hot | | | extracted layout |
| model S21 at 60 GHz minus the transistors' | within 1 dB | 0.03 dB | 0.05 dB, fast_cold | | | model and extracted layout with routes |
| model S21 at 60 GHz (own row) | at least 14 dB | 22.1 dB | 17.3 dB, slow_hot | | | model |
| gain lost at −15 dBm against −40 dBm, 60 GHz (own row) | at most 1 dB | | | 0.37 dB | 0.45 dB, slow_cold | extracted layout without routes, not the circuit's |
| largest npn13G2 Vce over the −15 dBm record (own row) | at most 1.5 V | | | 1.13 V | 1.18 V, fast_cold | extracted layout without routes, not the circuit's |

The rows marked own are the project's. The model rows judge the Verilog-A
model of doc/model.rst, fitted at each corner by the `model` bench from the
extracted core with its routes, in high gain only; a low-gain model is not
built yet. The noise figure misses the 5 dB stretch row at slow_hot (5.72 dB).
The routes, the circuit changes that they called for and the three attempts
are in the note Routes of the core in the simulation. `signoff run signoff/lna_core.toml`
passes DRC with zero errors, LVS and the extraction of the core, whose area
is 87,300 um² (binding nothing). That DRC run does not report TM2.bR, which
the drawing keeps by its coordinates (Layout of the core, Checks).

Open items stand in `signoff/pending`: the tool rows above, the mirror ratios
at the fast corners (Mirror ratios at the fast corners), the low-gain model,
the two low-gain −15 dBm rows on the core with its routes, the coil
tolerance, which the coil search missed by 0.06 dB or GHz at most at 0.97 and
1.03 times every coil (Coil tolerance), and vdump's decoupling loop,
drawn at 35 pH against a 20 pH budget (Route inductance at the decoupling
caps). The datasheet, doc/datasheet.rst, gives the ports, the conditions, the
curves at the five corners in both modes and the model's linearity.

## Use

`make` netlists the xschem leaves, draws the core and runs the main
testbenches at typical on its extracted netlist. `make test` runs the Python
tests and `signoff run` on each configuration in `signoff/`. `make layout`
writes `build/layout/lna_core.gds` and prints the measured routes, `make
layout-picture` redraws `doc/lna_core.png` from it, and `make extract` writes
the flat netlist `build/extracted/lna_core.spice`. Other targets record runs
that CI does not make.

| target | run |
|---|---|
| `make technique` | current density and emitter count against NFmin and Zopt (doc/technique.rst) |
| `make friis` | gain and noise budget from block runs of the schematic leaves at tt and slow_hot (doc/friis.rst) |
| `make route-sweep` | K, match, band edges, ringing and probe impedance with 0, 1 and 1.5 times every route that the layout logs with a place in the netlist, in series in the extracted core, in both gain modes at fast_cold and fast_hot (Route inductance at the decoupling caps) |
| `make noise-resistors` | shows that rhigh and rppd make thermal noise in `.noise` (doc/noise.rst) |
| `make tune-coils` | the search that sets the coils on the extracted core with its logged routes in high gain at the corners and the worst crossings, then holds the match and the band with every coil at 0.97 and 1.03 times its value (Layout of the core, Routes in series with the coils) |
| `make noise-budget` | output noise at 60 GHz by source group as a share of the total, on the extracted core with the logged routes, in both gain modes at the five corners (Noise budget of the drawn core) |
| `make coil-tolerance` | the binding rows and S22 on the extracted core with its logged routes at the five corners with every coil at 0.97, 1.00 and 1.03 times its value (Coil tolerance) |
| `make crossings` | sparam and bias on the extracted core with its logged routes at the supply, temperature and process crossings that the corners do not hold, and the low-gain match, K and delta there (Corner crossings) |
| `make vce-drive` | the largest 60 GHz input that keeps every npn13G2 at or under 1.5 V and the input 1 dB point, on the extracted core with its logged routes in both gain modes at the five corners (Collector-emitter voltage under drive) |
| `make bias-spread` | bias bench over 20 mismatch samples and VCC from 2.0 to 2.2 V (doc/bias.rst) |
| `make model` | compiles the Verilog-A model `model/lna.va` with OpenVAF into `build/model/lna.osdi` |
| `make linearity` | fits the model at the five corners and records gain against input power, P1dB and IIP3 from it (doc/linearity.rst, doc/model.rst) |
| `make datasheet-curves` | S-parameter and noise curves of the extracted core with its routes in both gain modes and its port levels, at the five corners (doc/datasheet.rst) |
| `make ports` | switching thresholds and open-pin states of GAIN and EN on the extracted core with its routes at the five corners (doc/ports.rst) |

## Tools

The project needs ngspice, OpenVAF, xschem, Magic, netgen, KLayout, the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and
`signoff`, the sign-off command installed on the design machines. `signoff run` prints a verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| design | xschem leaves, the core and top SPICE levels, the coil model and the coils |
| layout | the Magic script of the core and its KLayout steps (npn13G2 cells, markers, picture) |
| benches | sign-off testbenches, technique, block, route and noise runs |
| model | the Verilog-A model of the LNA |
| vband | Python measurement: raw files, S-parameters, noise figure, K, band edges, Friis, the model fit |
| tests | pytest cases and the planted circuit and layout faults |
| signoff | sign-off configuration, locked limits and corners, pending list |
| doc | design notes, the review table and design failures |
