# rxfe: 10 Gb/s optical receiver front end on IHP SG13G2

rxfe takes a photodiode's current to a differential voltage for a 10 Gb/s link chip. It is
designed for 60 dBohm and at least 7 GHz after extraction at every corner, from one 2.5 V
supply (2.375 to 2.625 V), -40 to 85 C. The circuit is hand-written SPICE on the kit's
npn13G2, sg13_lv and sg13_hv MOS, rsil, rppd, rhigh and cap_cmim devices.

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
ff_hot at 2.625 V), from `signoff sim signoff/rxfe.toml ac noise prbs overload vce offset power startup
stab` on the schematics of this revision. No block is drawn yet, so every figure is from the
schematic with estimated wire loads, and none is extracted.

| Row | Limit | tt | Worst corner | Unit | Where |
|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 60 | 62.25 | 62.25 | dBohm | tt only |
| -3 dB bandwidth | at least 7 | 12.92 | 9.84 | GHz | ss_hot |
| Largest HBT Vce, 20 uApp PRBS7, 2.625 V | at most 1.5 | 1.18 | 1.20 | V | ss_hot |
| Input-referred noise to 7 GHz | at most 2 | 1.35 | 1.35 | uA | tt only |
| Deterministic jitter, 20 uApp | at most 12 | 0.32 | 0.35 | ps | ff_cold |
| Output offset, mean +- 3 sigma (30 samples) | +- 3 | +0.78 / -0.75 | | mV | tt only |
| Supply power | at most 40 | 36.1 | 36.1 | mW | tt only |
| Bit errors, PRBS7 at 20 uApp | 0 | 0 | 0 | | every corner |
| TIA peaking | at most 2 | 0.12 | 0.15 | dB | ff_cold |
| Offset loop peaking | at most 1 | 0.07 | 0.11 | dB | ff_hot |
| PTAT start-up ratio | 0.95 to 1.05 | 1.0002 | 0.9999 | | ss_cold |
| Jitter with mismatch (10 samples) | at most 12 | 1.96 | | ps | tt only |
| HBT Vce under 1 mApp overload, 2.625 V | at most 1.5 | 1.39 | 1.44 | V | ss_cold |
| Offset loop phase margin | at least 60 | 87.3 | 85.4 | deg | ff_cold |
| Bandwidth at tt (stretch) | at least 9 | 12.92 | | GHz | tt only |
| Jitter at 1 mApp overload (stretch) | at most 20 | 1.04 | 4.52 | ps | ss_hot |

Bandwidth is 12.92 GHz at tt and 9.84 GHz at ss_hot on the schematic (ratio 0.76). The
extracted layout may cost up to 15 % by the capacitance budget, which leaves 8.4 GHz
predicted at ss_hot. The model and the budget-check rows are not built yet and stand in
`signoff/pending`.

Other figures at tt from the same run:

| Bench | Figure | Value |
|---|---|---|
| ac | offset loop's low corner | 0.21 MHz |
| ac | offset loop gain at 10 Hz (1 + T) | 62.4 dB |
| noise | RF of both TIAs / fixed sinks / steered pair / Q1 | 0.79 / 0.58 / 0.57 / 0.61 uA |
| noise | post-amplifier / photodiode's 25 ohm / bias / ocl | 0.35 / 0.18 / 0.004 / 0.03 uA |
| prbs | eye height, latency | 25.9 mV, 18.5 ps |
| overload | tails' least drain voltage | 0.15 V |
| startup | vbt and vbs reference currents | 100.0 and 47.0 uA |
| startup | start-up branch current when settled | 0.007 uA |
| stab | loop crossover | 206 kHz |
| power | supply current | 14.4 mA |

## Commands

Both commands install the Python packages they need (numpy, scipy, pytest) and run from the
repository's root on a machine with ngspice, the IHP SG13G2 kit under `PDK_ROOT` and
`signoff`:

    make sim      # main job: the ac and prbs benches at tt, with their figures
    make check    # the tests: Python tests, then signoff run on signoff/rxfe.toml, then the open items

`signoff` is the project's sign-off command, and the project needs it. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While items stand in `signoff/pending` the
verdict is SIGNOFF OPEN. `.ci/run` runs `make check`. On a clean clone of this revision it took 102 s on an 8-core
machine, pip installs included.

Other targets:

| Target | What it does |
|---|---|
| `make sens` | perturbs each named wire load per instance at tt and ss_hot, fits bandwidth sensitivities (`budget/sens.csv`) |
| `make budget` | solves per-net capacitance bounds with scipy's linprog (`budget/bounds.csv`) |
| `make stimulus` | writes the PRBS7 current sources `benches/prbs7_*.inc` |

## Blocks

| Cell | Ports | What it is | Supply current at tt (dark, schematic) |
|---|---|---|---|
| `tia` | in out vsteer vtail vbs vcc gnd | npn13G2 Nx=4 with RF of 390 ohm (rsil), Rc of 310 ohm (rppd), fixed sink with 1 kohm degeneration, one steered nmos | 4.3 mA |
| `tia_pair` | in outs outr vsteerp vsteern vbt vbs vcc gnd | signal and replica TIA, 150 fF dummy, steered pair's 0.6 mA tail | 8.58 mA |
| `postamp` | inp inn outp outn vbt vcc gnd | npn pair with 23 ohm and a 384 fF MIM between the emitters, 2.8 mA tail per emitter, 115 ohm loads under a diode and 48 ohm of rsil | 5.63 mA |
| `ocl` | senp senn vsteerp vsteern vbt vcc gnd | Gm-C integrator, 192 um2 pmos input pair, common-mode feedback, output clamp, 18.6 pF | 0.040 mA |
| `ptat` | vbt vbs vcc gnd | delta-Vbe cell 2:16, rsil resistor, cascoded collectors, current-sensing start-up | 0.197 mA |

`cells/rxfe.sp` holds the top's wiring as instance lines, which every bench includes at its
own top level so that probes survive extraction. `cells/rxfe_subckt.sp` wraps the same file
as `.subckt rxfe in outp outn vcc gnd` for users.

## Capacitance budget

Each schematic carries its estimated wire loads as named capacitors (`cw_NET` to ground,
`cw_A__B` for a coupling pair). `make sens` adds 1x and 2x each estimate in the flattened
netlist, instance by instance, and fits the bandwidth's sensitivity at tt and ss_hot.
`make budget` then finds the largest common fraction of extra capacitance that every load
can take while bandwidth loses at most 15 % at each corner and ss_hot stays above 7.35 GHz,
after Malavasi and Charbon, "Constraint Transformation for IC Physical Design", section III.
The most sensitive load is the coupling across the signal TIA's feedback resistor (about
-0.2 GHz per fF at tt). budget-check, which compares an extracted netlist with the bounds,
comes with the layout.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | plain ngspice decks, one per bench |
| `measure/` | PRBS stimulus, eye and noise-share measurements (bench post scripts) |
| `budget/` | sensitivities and the capacitance budget |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table and design failures |
