# rxfe: 10 Gb/s optical receiver front end on IHP SG13G2

rxfe takes a photodiode's current to a differential voltage for a 10 Gb/s link chip. It is
designed for 60 dBohm and at least 7 GHz after extraction at every corner, from one 2.5 V
supply (2.375 to 2.625 V), -40 to 85 C. The circuit is hand-written SPICE on the kit's
npn13G2, sg13_lv and sg13_hv MOS, rsil, rppd, rhigh and cap_cmim devices. The signal path
(both TIAs and the post-amplifier) is drawn as one cell, `core`, from the kit's PCells, and
every bench simulates its extracted netlist.

```
                       vcc
 photodiode     +------------ tia_pair ------------+     +---- postamp ----+
 150 fF, 25 ohm |  signal TIA: Q1, RF (rsil), Rc    |     | npn pair, Rdeg  |
 in ----------->|                              outs|---->|inp          outp|--+--> outp
                |  fixed sink (vbs), steered half   |     | split tails     |  |
                |  replica TIA, 150 fF MIM     outr|---->|inn          outn|--|--+--> outn
                |  fixed sink (vbs), steered half   |     | diode + rsil    |  |  |
                +----------------^------------------+     +-----------------+  |  |
                                 | vsteerp, vsteern                            |  |
                                 +----------- ocl: Gm-C on cap_cmim <----------+--+
 ptat: self-biased delta-Vbe, cascoded, start-up --> vbt (tails, ocl), vbs (sinks, filtered)
```

The photodiode current enters the signal TIA, a common-emitter npn with shunt feedback from
its collector through an rsil resistor. A replica TIA with a 150 fF MIM on its input gives
the reference leg, so the post-amplifier sees a differential signal. Each TIA input carries
a degenerated fixed sink and one half of a steered nmos pair. The sinks' current through RF
lifts the TIA outputs to about 1.2 V, so the post-amplifier's tails keep their headroom when
cold. The offset loop senses outp and outn through 20 kohm, integrates the error on MIM
capacitors and steers the pair, which cancels offsets of either sign and up to 0.5 mA of
mean photocurrent.

Polarity: outp - outn rises with photocurrent. The TIA inverts and so does the
post-amplifier, whose ``outs`` transistor has its collector on outp. The loop closes with one
more inversion: a rise of vsteerp - vsteern pulls more current from the signal TIA's input,
which lowers outp - outn, and the Gm stage drives vsteerp - vsteern up with outp - outn.

## Results

Figures at tt and the worst of the five corners (tt; ss_cold, ss_hot at 2.375 V; ff_cold,
ff_hot at 2.625 V), from `signoff run signoff/rxfe.toml` on this revision. Every bench
simulates the extracted `core` (build/layout/core.gds, capacitance only) with `ocl` and
`ptat` as schematics, since those two are not drawn. signoff marks such rows "met on the
schematic", because part of the netlist is still schematic.

| Row | Limit | tt | Worst corner | Unit | Where | Netlist |
|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 60 | 62.46 | 62.46 | dBohm | tt only | extracted core |
| -3 dB bandwidth | at least 7 | 13.20 | 9.90 | GHz | ss_hot | extracted core |
| Largest HBT Vce, 20 uApp PRBS7, 2.625 V | at most 1.5 | 1.19 | 1.21 | V | ss_hot | extracted core |
| Input-referred noise to 7 GHz | at most 2 | 1.38 | 1.38 | uA | tt only | extracted core |
| Deterministic jitter, 20 uApp | at most 12 | 0.43 | 0.43 | ps | ss_cold | extracted core |
| Output offset, mean +- 3 sigma (30 samples) | +- 3 | -0.61 / +0.79 | | mV | tt only | extracted core, mismatch |
| Supply power | at most 40 | 36.1 | 36.1 | mW | tt only | extracted core |
| Bit errors, PRBS7 at 20 uApp | 0 | 0 | 0 | | every corner | extracted core |
| TIA peaking | at most 2 | 0.13 | 0.17 | dB | ff_cold | extracted core |
| Offset loop peaking | at most 1 | 0.10 | 0.14 | dB | ff_hot | extracted core |
| PTAT start-up ratio | 0.95 to 1.05 | 1.0002 | 0.9999 | | | schematic (ptat) |
| Budget's predicted bandwidth against the extracted one | at most 10 | 0.66 | | % | tt only | extracted core |
| Model's bandwidth against the transistors | at most 10 | not built | | % | tt only | |
| Jitter with mismatch (10 samples) | at most 12 | 1.71 | 1.63 | ps | ss_hot | extracted core, mismatch |
| Offset with mismatch at ss_hot and ff_cold (10 samples) | +- 3 | | -0.62 / +0.77 | mV | ss_hot | extracted core, mismatch |
| HBT Vce under 1 mApp overload, 2.625 V | at most 1.5 | 1.39 | 1.44 | V | ss_cold | extracted core |
| Offset loop's low corner | at most 1 | 0.21 | 0.40 | MHz | ff_cold | extracted core |
| Offset loop phase margin | at least 60 | 87.3 | 85.3 | deg | ff_cold | extracted core |
| Budget's predicted change against the simulated one | at most 50 | 4.5 | | % | tt only | extracted core |
| Bandwidth at tt (stretch) | at least 9 | 13.20 | | GHz | tt only | extracted core |
| Jitter at 1 mApp overload (stretch) | at most 20 | 1.59 | 6.48 | ps | ss_hot | extracted core |

The first eleven rows and the model's are the specification's. The others are the project's
own, except the two stretch rows, which gate nothing.

Bandwidth on the extracted core is 13.20 GHz at tt and 9.90 GHz at ss_hot (ratio 0.75). The
same schematic with its estimated wire loads gives 12.85 and 9.74 GHz (`make sens`, the
baseline of `budget/sens.csv`), so the drawn core is slightly faster than its estimates,
and ss_hot keeps 1.5 GHz above the 8.4 GHz that the 15 % budget allows.

Other figures at tt from the same run:

| Bench | Figure | Value |
|---|---|---|
| ac | offset loop gain at 10 Hz (1 + T) | 62.6 dB |
| noise | extracted core / photodiode's 25 ohm / ocl / bias | 1.36 / 0.18 / 0.03 / 0.004 uA |
| prbs | eye height, latency | 26.6 mV, 34.5 ps |
| overload | tails' least drain voltage (tt, worst at ss_cold) | 0.15 V, 0.11 V |
| startup | vbt and vbs reference currents | 100.0 and 47.0 uA |
| startup | start-up branch current when settled | 0.007 uA |
| stab | loop crossover | 212 kHz |
| power | supply current | 14.4 mA |
| budget | schematic with estimates / extracted / predicted bandwidth | 12.85 / 13.20 / 13.12 GHz |

The extracted core's devices are renumbered, so the noise bench reports the core as one
share. The crossings of the ranges (slow and cold at 2.625 V, fast and hot at 2.375 V,
transistors against passives) are recorded in `doc/crossings.rst`. Every row passes there,
and transimpedance, which the specification holds at tt alone, falls to 59.3 dBohm with slow
transistors and fast passives at -40 C.

## Commands

Both commands install the Python packages they need (numpy, scipy, pytest, klayout) and run
from the repository's root on a machine with ngspice, Magic, Netgen, KLayout's Python module,
the IHP SG13G2 kit under `PDK_ROOT` and `signoff`:

    make sim      # main job: the ac and prbs benches at tt, with their figures
    make check    # the tests: layout and its rules, Python tests, signoff run on every configuration, the open items

`signoff` is the project's sign-off command, and the project needs it. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While items stand in `signoff/pending` the
verdict is SIGNOFF OPEN. `.ci/run` runs `make check`. On a clean clone of this revision it
took 303 s on an 8-core machine (the clean-clone run that closed the drawn core), pip installs included.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core with the kit's PCells (`build/layout/core.gds`) |
| `make rules` | measures LU.b and the wide-line spacing rules on that GDS |
| `make sens` | perturbs each wire-load variable per instance at tt and ss_hot, fits bandwidth sensitivities (`budget/sens.csv`) |
| `make budget` | solves per-net capacitance bounds with scipy's linprog (`budget/bounds.csv`) |
| `make budget-check` | extracts the core and compares every net with its bound, predicts the extracted bandwidth |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make opramp` | the operating point against a slow power-up, outside CI (`doc/failures.rst`) |
| `make picture` | the layout's PNG, `doc/core_layout.png` |
| `make stimulus` | writes the PRBS7 current sources `benches/prbs7_*.inc` |

## Blocks

| Cell | Ports | What it is |
|---|---|---|
| `tia` | in out vsteer vtail vbs vcc gnd | npn13G2 2 x Nx=2 with RF of 390 ohm (rsil, two halves in series), Rc of 310 ohm (rppd), fixed sink with 1 kohm degeneration, one steered nmos |
| `tia_pair` | in outs outr vsteerp vsteern vbt vbs vcc gnd | signal and replica TIA, 150 fF dummy, steered pair's 0.6 mA tail |
| `postamp` | inp inn outp outn vbt vcc gnd | npn pair with 23 ohm and a 384 fF MIM between the emitters, 2.8 mA tail per emitter, 115 ohm loads under a diode and 48 ohm of rsil |
| `core` | in outp outn vsteerp vsteern vbt vbs vcc gnd | tia_pair and postamp with the outs and outr wires, the drawn cell |
| `ocl` | senp senn vsteerp vsteern vbt vcc gnd | Gm-C integrator, 192 um2 pmos input pair, common-mode feedback, output clamp, 18.6 pF |
| `ptat` | vbt vbs vcc gnd | delta-Vbe cell 2:16, rsil resistor, cascoded collectors, current-sensing start-up |

Each device of `tia` and `postamp` is split into two halves (suffixes a and b), so that the
layout can place them in common-centroid order and LVS compares them one to one.
`cells/rxfe.sp` holds the top's wiring as instance lines, which every bench includes at its
own top level so that probes survive extraction. `cells/rxfe_subckt.sp` wraps the same file
as `.subckt rxfe in outp outn vcc gnd` for users.

## Layout

`layout/core.py` places the kit's PCells (npn13G2, rsil, rppd, cmim, nmos, ptap1) and draws
every wire by hand-placed coordinates, with no router. The TIA array has four columns in the
order S R R S: the signal TIA's halves outside, the replica's inside, each column holding a
sink degeneration, a sink half, a steered half, an emitter resistor, a Q1 half, a feedback
half and a collector resistor. Resistor dummies stand one column pitch outside the array and
the loads. The post-amplifier's pair and loads are in the order P N N P, its tails in two
rows, P N over N P. Nets run on Metal3 tracks between the device rows, with Metal4 drops to
the devices. The input's own tracks are short and a ground track separates them from the
replica's. A substrate tie row runs along the bottom and between the sinks and Q1.

![core layout](doc/core_layout.png)

`signoff run signoff/core.toml` judges the drawn core: zero errors in the kit's DRC deck, an
LVS match of 46 devices and 9 ports, extraction (513 fF of wiring), a planted layout fault
caught by LVS, and the row `core_bw`, the bandwidth of the extracted core with the offset
loop and the bias cell as schematics, at tt, ss_hot and ff_cold (13.20, 9.90 and
17.49 GHz). The core measures 14,266 um2. `make rules` measures LU.b (the worst N+ area lies
14.2 um from a substrate tie, against 20 um) and the wide-line spacing rules (no wide line
has a neighbour within twice its rule).

## Capacitance budget

The drawn core's schematics carry no wire loads, since LVS refuses ideal elements. Their
estimates stand in `budget/estimates.csv`, one variable per net or net pair, named as in the
core's flattened schematic (outs and outr carry 16 fF each, the wire between the TIA and the
post-amplifier included). The ocl keeps its loads as named capacitors (`cw_NET`). `make sens`
inserts each estimate at 1x and 2x in the flattened netlist, instance by instance, and fits
the bandwidth's sensitivity at tt and ss_hot. `make budget` then finds the largest common
fraction of extra capacitance that every load can take while bandwidth loses at most 15 % at
each corner and ss_hot stays above 7.35 GHz, after Malavasi and Charbon, "Constraint
Transformation for IC Physical Design", section III. The most sensitive variable is the
coupling across the signal TIA's feedback resistor (-0.21 GHz per fF at tt). `sens.csv`
records a digest of the comment-stripped schematics, the estimates and the corners.

`make budget-check` reads the extracted core, maps each variable to its net or net pair,
compares ground and coupling capacitance with the bounds, lists couplings between signal
nets that have no variable, and predicts the extracted bandwidth. On this revision:

| Variable | Estimate | Extracted | Bound | fF |
|---|---|---|---|---|
| in | 8 | 10.3 | 20.9 | |
| in to outs | 1 | 0.28 | 2.6 | |
| outs | 16 | 8.2 | 41.7 | |
| outr | 16 | 6.5 | 41.7 | |
| outp, outn | 6 | 4.3, 3.3 | 15.7 | |
| outp to outn | 2 | 3.2 | 5.2 | |
| xtp.vtail | 4 | 8.8 | 10.4 | |
| xpa.ep | 4 | 38.7 | 12.0 | over |
| xpa.en | 4 | 42.2 | 10.4 | over |

Two nets are over their bounds, the post-amplifier's emitter nodes. Their estimates counted
a short wire, while each runs over 300 um of tail width and onto the degeneration MIM's
plates. Their sensitivities are small (+0.003 and -0.002 GHz per fF), and the budget's own
prediction puts the excess at about +0.05 GHz. The largest coupling without a variable is
between the emitter nodes (9.9 fF, in parallel with the 384 fF MIM), then outs to outr
(7.3 fF, with outr carrying no signal). Seven couplings on `in` that belong to the devices'
own drawing (to the sinks' sources, Q1's emitters, vtail, inr and outr, 0.16 to 1.05 fF)
have variables of their own. The `budget` bench predicts 13.12 GHz at tt against 13.20 GHz
simulated (0.66 %), and the predicted change against the simulated one is off by 4.5 % of
the budgeted loss.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | plain ngspice decks, one per bench |
| `layout/` | the core's KLayout script, the rules script, the picture script |
| `measure/` | PRBS stimulus, eye and noise-share measurements (bench post scripts) |
| `budget/` | estimates, sensitivities, bounds, budget-check and the budget bench |
| `signoff/` | the configurations, the locked limits and the open items |
| `records/` | configurations and decks of the runs outside CI (crossings, operating point) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, crossings, the layout's picture |
