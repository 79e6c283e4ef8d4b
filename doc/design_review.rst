Design review
=============

The plan was checked for faults before any circuit existed, from the requirements and the plan
alone, once more after the first cut (rows S1 and S2) and after the amplifier's corners (rows
S3 and S4), and again when the signal path became one drawn cell (rows R17 to R21), when the
plan of the limiting amplifier and the loss-of-signal detection was written (rows R22 to R25),
and when the offset loop and the bias cell were drawn (row R26). Each row below is a failing
case that could be shown, with its severity, the fix (or why there is none) and the test or
run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PTAT cell's npn under the pmos diode sits at VCC - Vsg, 1.6 to 1.8 V at 2.625 V.
     - serious
     - Cascoded npn collectors in ``ptat``. Every HBT is in the Vce budget.
     - ``vce`` bench reads every HBT, the ptat's included, at 2.625 V and five corners
       (row ``vce``).
   * - R2
     - Bandwidth at ss_hot is 27 to 30 % below tt, so a 9.5 GHz tt design gives 5.7 GHz
       after extraction.
     - serious
     - Designed at ss_hot. The post-amplifier's degeneration has a MIM zero in rsil that
       tracks RF's spread and temperature.
     - ``ac`` bench at all five corners (row ``bw``), the tt to ss_hot ratio in the README.
   * - R3
     - One bias line cannot serve the degenerated sinks and the 0.3 V tails, and an
       unfiltered 8:1 mirror multiplies the reference noise.
     - serious
     - Separate ``vbt`` (tails, ocl) and ``vbs`` (sinks, degenerated and low-passed).
     - ``noise`` bench prints each group's share (``irn_sinks_ua``, ``irn_bias_ua``).
   * - R4
     - A one-constraint LP gives all slack to one net and is unbounded for a zero
       sensitivity.
     - serious
     - Common-fraction LP at tt and ss_hot with the 7.35 GHz ss_hot floor, secant fits with
       residuals, insensitive nets capped, any status but optimal an error.
     - ``tests/test_budget_*.py``: unequal nets in both orders, an insensitive net, an
       infeasible budget.
   * - R5
     - Coupling counted as ground capacitance, and a missing net summed to zero.
     - serious
     - Coupling pairs (``cw_in__out``, ``cw_outp__outn``) are variables of their own, with
       sensitivities from a perturbed coupling capacitor.
     - Test of a coupling capacitor across an inverting gain against its Miller value.
       ``tests/test_budget_check.py``: a netlist without a budgeted net fails.
   * - R6
     - An untrimmed 3-sigma offset adds up to 12.7 ps of jitter while the nominal bench
       passes.
     - serious
     - Offset target of 1 mV at 3 sigma. The jitter budget carries the offset term.
     - Row ``dj_mismatch``: ``prbs`` on ten seeded mismatch samples at tt.
   * - R7
     - A plain one-stage Gm leaves 3.3 mV at 3 sigma.
     - moderate
     - Gm stage of at least 41 dB with a cascoded pmos input pair of 192 um2 each.
     - Row ``offset`` (30 samples). The ``ac`` bench prints ``ocl_gain_db``.
   * - R8
     - The degenerated sink alone cannot take the overload's mean current.
     - moderate
     - Fixed sinks plus a steered pair on a 0.8 mA tail.
     - ``overload`` bench prints ``tail_min_v`` and the steering voltage
       (``vsteer_diff_mv``). The pair's currents are not printed, because device currents
       cannot be probed once tia_pair is extracted.
   * - R9
     - The post-amplifier's off collector rises under 1 mApp overload. At 2.625 V the pair
       reached 1.59 V (simulated, tt).
     - moderate
     - A larger common-mode drop above the loads (a diode plus 48 ohm of rsil).
     - Row ``vce_overload``, binding, at 2.625 V and every corner.
   * - R10
     - ``ref_ratio`` passes a start-up that never turns off, and a failed operating point
       falls back silently to a transient one.
     - moderate
     - ``optran 1 1 1 0 0 0`` in ``[spice] init``. The bench also prints the start-up
       branch's current and the PTAT current against VT*ln(N)/R.
     - ``startup`` bench at five corners (row ``startup``). The planted fault
       ``startup_injector_miswired`` fails that row at every corner. A run with the start-up
       injector removed, made once outside CI, failed only at ss_cold and ff_cold, because the
       core starts from leakage when warm.
   * - R11
     - Probes behind the ``rxfe`` wrapper are not rewritten after extraction.
     - serious
     - ``cells/rxfe.sp`` holds instance lines that every bench includes at its top level.
     - ``vce`` and ``overload`` benches of ``signoff run signoff/rxfe.toml`` on the
       extracted core at five corners. The halves' own nets (``ea``, ``eb``, ``sa``, ``sb``,
       ``mid``) are labelled in the layout, since LVS cannot tell them apart and the
       extraction would give them made-up names.
   * - R12
     - A checker that tries both signs passes a swapped output.
     - moderate
     - outp - outn rises with photocurrent. The checker takes that sign and searches only
       the latency.
     - ``tests/test_eye.py``: a swapped-sign waveform gives bit errors.
   * - R13
     - An AC sweep from 1 kHz finds the offset loop's corner as the bandwidth.
     - moderate
     - Bandwidth is searched upward from 100 MHz. The low corner is its own figure.
     - ``ac`` bench prints ``bw_ghz`` and ``f_low_mhz``.
   * - R14
     - Positive sensitivities, and a perturbation inside ``.subckt tia`` that moves both
       copies.
     - moderate
     - Perturbation per instance in the flattened netlist. A positive sensitivity keeps its
       sign and earns no credit.
     - ``tests/test_budget_*.py``: a net of positive sensitivity.
   * - R15
     - A prediction of no change passes ``budget_bw`` when the real loss is under 9 %.
     - moderate
     - The ``budget`` bench also prints the error of the predicted change.
     - Row ``budget_delta`` (at most 50 %) on ``budget.delta_err_pct``.
       ``tests/test_budget_check.py``: a prediction of no change against a 9 % loss gives
       60 % and fails.
   * - R16
     - The offset loop's sign is unstated, and a flipped sign latches the loop.
     - moderate
     - Sign chain stated in the README. Loop opened at the steering wire by Tian's method.
     - ``stab`` bench at five corners (row ``ocl_margin``).
   * - S1
     - At 2.625 V and 1 mApp the post-amplifier's Vce passes 1.5 V, and no gating row sees
       it.
     - serious
     - As R9. The overload Vce row is binding.
     - Row ``vce_overload`` at every corner.
   * - S2
     - The wires between tia_pair and postamp are in no netlist once both are extracted.
     - moderate
     - Their estimated loads (``cw_outs``, ``cw_outr``) stay in the top wiring, which is
       never extracted, and are budget variables like the others.
     - The wires are now inside the drawn core and extracted with it. Their estimates moved
       to ``budget/estimates.csv`` (16 fF each on outs and outr), and ``make budget-check``
       compares them with the extraction.
   * - R17
     - A planted fault in a drawn block's schematic or layout script never reaches the
       extracted netlist, and a 10x small integrating capacitor passes every row.
     - serious
     - A fault in the core patches ``layout/core.py`` and rebuilds the GDS with
       ``make layout``. A row of the project's own holds the offset loop's low corner. The
       circuit fault that moves a model figure goes into ocl or ptat.
     - ``faults`` check of ``signoff run signoff/core.toml``: the planted
       ``layout_replica_steer_on_signal`` fails LVS. Row ``ocl_low_corner`` (at most 1 MHz)
       at five corners. ``faults`` check of ``signoff run signoff/rxfe.toml``: the planted
       ``ocl_integrator_short`` (both integrating capacitors a tenth of their length) moves
       the low corner to 1.09 MHz at tt, which fails ``ocl_low_corner``. The ``model`` bench
       fits the same low corner, so the fault moves the model's ``fl`` as well.
   * - R18
     - Two budget variables on one extracted net, and extracted couplings with no variable.
     - serious
     - One variable per flattened net or net pair. Rows of several cells and a top wire on
       one net are summed into it, and two wire capacitors on one net stop ``make sens``.
       budget-check lists every unbudgeted coupling between signal nets above 0.1 fF and
       fails on one that touches ``in``.
     - ``tests/test_budget_check.py`` and ``tests/test_budget_sens.py``. The first
       extraction showed seven couplings on ``in`` (sink sources, emitters, vtail, inr,
       outr), which then got variables of their own.
   * - R19
     - A row of the core's own configuration that lists undrawn blocks can never pass.
     - serious
     - ``signoff/core.toml`` lists ``core`` alone. Its bench ``core_ac`` includes
       ``cells/ocl.sp`` and ``cells/ptat.sp`` as plain subcircuits.
     - ``signoff run signoff/core.toml``, row ``core_bw`` at tt, ss_hot and ff_cold.
   * - R20
     - The change error grows without bound as the real change nears zero.
     - moderate
     - Normalised by the budgeted loss, ``|dBW_pred - dBW_sim| / (0.15 BW0)``.
     - ``tests/test_budget_check.py``: a small real change with a good prediction passes,
       no change predicted against a large one fails.
   * - R21
     - A staleness check on file times is flaky on a clean clone.
     - moderate
     - ``budget/sens.csv`` records a digest of the comment-stripped schematics, the
       estimates table and the corner names. budget-check recomputes it.
     - ``tests/test_budget_check.py``: a changed value makes the table stale, a changed
       comment does not.
   * - R22
     - rxfe's outputs sit near 1.05 V at tt and 0.90 V at ss_cold, so a DC-coupled npn pair
       behind them has its tail's drain at 0.17 V at tt and below zero at ss_cold.
     - serious
     - The amplifier's input is AC coupled (1.6 pF and 200 kohm a side) onto a bias of 1.3 V
       or more that ``laol`` sets.
     - ``la_ac``, fed from rxfe's own outputs, prints every tail's drain voltage (row
       ``la_tails``, at least 0.3 V) and ``la_tran`` the least under 1 mApp. First cut at tt
       only; the row at ss_cold comes with the corners, listed in ``signoff/pending``.
   * - R23
     - Follower level shifts between like stages cost a Vbe each, and three of them put the
       output stage's emitters below zero at ss_cold.
     - serious
     - Direct-coupled gain stages, each stage's collectors 0.1 to 0.3 V above the previous
       one's, the common mode of every node tabled at ss_cold and ff_cold before sizing
       (``doc/la.rst``), sg13_hv tails where their drains pass 1.3 V.
     - ``chain_overload`` reads every HBT of rxfe and the amplifier at 2.625 V (row
       ``chain_vce``) and ``la_tran`` the amplifier's (row ``la_vce``), at tt. The five
       corners come with the corners of the new blocks.
   * - R24
     - The amplifier's offset at the tap reads as light to a full-wave rectifier, so LOS
       would never assert in the dark, and the same offset costs jitter that a chain bench
       without mismatch never shows.
     - serious
     - ``laol`` sets the bias behind the coupling capacitors; the rectifier's reference is a
       matched dummy rectifier; the detector's input is band-limited; the dark row counts
       offset and noise on 30 seeded samples; a DJ row at dout on 10 mismatch samples.
     - ``losdet_dark`` on 30 samples at tt (rows ``los_dark_margin`` and
       ``los_dark_asserted``); ``chain`` on 10 samples (row ``chain_dj_mismatch``); the tap
       offset row ``la_tap_offset``. The tap offset and the dark margin are not met on the
       first cut (see ``signoff/pending``).
   * - R25
     - A transient of the whole receiver costs about 1.6 s of CPU per simulated ns, so
       amplitude steps around the thresholds take hours a corner.
     - moderate
     - Thresholds and hysteresis from a slow DC ramp at the tap through stage 1's output
       resistance, calibrated by one PRBS7 period; settling from the RC's own response; one
       d_cosim run of at most 200 ns for the logic and the squelch.
     - Each transistor run of the new blocks' benches was timed at tt in a whole run of the
       first cut (README, section "rx: limiting amplifier and loss of signal"). The runs at
       ss_hot come with the corners.
   * - R26
     - Once ocl and ptat are drawn, the startup bench's reads of device currents by instance
       name give no value (extraction renumbers devices), and both circuit faults patch
       schematics that no bench simulates any more.
     - serious
     - The faults patch the layout scripts and rebuild with ``make layout``:
       ``ocl_integrator_short`` draws the eight integrating MIM units at a tenth of their
       length, ``startup_injector_miswired`` draws the injector's drain onto the cascode
       line. The startup bench reads the ``start`` net's voltage and takes the start-up
       branch's current from copies of its two devices driven by the extracted nets. Each
       script labels every inner net that a bench, nodeset or fault reaches.
     - ``faults`` check of ``signoff run signoff/rxfe.toml`` on three extracted cells:
       ``startup_injector_miswired`` gives a start-up ratio of 2.9e-7 at ss_cold and fails
       ``startup`` at all five corners; ``ocl_integrator_short`` moves the low corner to
       1.66 MHz at ff_cold and fails ``ocl_low_corner`` at three corners (run of revision
       d07b09d). Every row of that run reads "met" on the extracted cells.
   * - R27
     - The squelch opens the amplifier's offset loop: ``laol`` sensed ``dout``, which the mute
       holds, so its integrator ran to a rail and the receiver locked up from reset with
       ``sq_en`` set.
     - serious
     - ``laol`` senses stage 3's collectors, which ``sq`` does not force.
     - ``la_ac`` takes the operating point again with ``sq`` at the logic level and prints
       the tap (row ``la_tap_muted``, at most 10 mV, every corner). Clean-clone CI run of revision 307d0c9: met at the five corners.
   * - R28
     - PTAT tails on the loads' resistor make every level drop PTAT, and a flat bias
       reference cannot suit both ss_hot and ss_cold; a PTAT output tail moves the squelch.
     - serious
     - ``rxbias`` makes I_P on rppd for the gain stages' tails, I_F (flat, on rppd) for the
       output stage, the followers' collectors and the mute, and I_P - 0.72 I_F, which pmos
       sources feed into each gain stage's common-mode node so that its drop resistor carries
       0.72 I_F. ``laol`` holds stage 1's tail at 0.35 V instead of the bias at 0.62 vcc.
     - ``doc/la.rst`` tables each stage's gain and every node's level from ``signoff sim`` on revision 307d0c9 at ss_cold and ss_hot at 2.375 V, ss_hot and ff_cold at 2.625 V, and the CI run of 307d0c9 (rows ``la_gain``, ``la_gain_corners``, ``la_tails``, ``la_vce``).
   * - R29
     - The low corner has no free route: stage 1's 60 kohm input holds the coupling corner
       above 1.7 MHz, and larger capacitors or resistors load the input past 35 fF.
     - serious
     - Emitter followers in front of stage 1 (``doc/la.rst``, "Low corner", with the routes'
       costs). The review's second cause, an electrothermal shelf, came from an AC analysis
       that gives self-heating the wrong sign (``doc/failures.rst``): self-heating raises the
       gain below 30 MHz, so the AC benches run the amplifier without it.
     - ``la_ac`` at the five corners (row ``la_low_corner``, with ``la_cin`` and ``la_bw`` from
       the same netlist); ``tests/test_thermal_ac.py``. Clean-clone CI run of revision 307d0c9: the low corner is met at the five corners.
   * - R31
     - At five corners the new blocks' runs alone would pass CI's budget before any dark
       sample.
     - serious
     - Each PRBS transient judges one whole period after a short history of the pattern,
       saves only the vectors its figures use and runs no separate operating point; the dark
       case runs 50 ns of noise; the README's bench table gives each bench's run-seconds.
     - Clean-clone CI run of revision cb7893a: 1592 s, over the 25-minute budget, 10,206
       run-seconds, the longest run at ss_hot 172 s (README, rx section).
   * - R32
     - One milliwatt of power headroom: a bias cell, a follower or a replica could pass the
       30 mW row, and a part on ``vcc`` is read by no row.
     - moderate
     - ``rxbias``, the followers and every other new part sit on ``vcc_rx``; the power table in
       ``doc/la.rst``.
     - ``chain`` at tt (row ``rx_power``). 29.53 mW in the clean-clone CI run of revision 307d0c9.
   * - S3
     - At 500 uA the steered tail, 0.47 mA at ss_cold, runs out, giving 76 mV of offset and
       21 ps of DJ.
     - serious
     - An 8x tail, two-finger steered halves, common mode at 0.36 vcc.
     - Rows ``offset_500u``, ``dj_500u``, ``function_500u``, five corners; clean-clone CI run
       of revision cb7893a: at most 1.65 mV and 3.3 ps.
   * - S4
     - Below about 1.9 V when cold, stage 1 cannot lift its emitters off its tail, so its
       collectors follow vcc during a slow power-up: 1.69 V.
     - serious
     - xmk1 carries stage 1's tail from top1 in that state.
     - Row ``rx_startup_vce_1m``; the 10 us ramp, and at -40 C a 100 us one, are listed in
       ``signoff/pending``.
