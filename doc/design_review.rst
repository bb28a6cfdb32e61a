Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the specification and the plan alone. The curvature network of the sensing core, the bias distribution and the monitor reference were reviewed the same way before the sensing core was designed. Each row names the failing case, its severity, the fix taken or the reason for none, and the run or test that covers it. A row whose part is not built yet says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain 1:8 ΔVBE of the kit's npn13G2 (NF 1.018, TNF 1.5e-4/K, VER 5.3 V) lies 1.6 %, 2.8 % and 4.5 % above (kT/q)·ln 8 at −40, 27 and 125 °C, so dvbe_error fails before mismatch. The PMOS 1:8 ratio term is largest at −40 °C.
     - serious
     - Curvature network in the 1-unit leg (see C1 below), PMOS units of at least 150 µm², temperature through a fixed law with the kit's NF(T).
     - dvbe_error and dvbe_error_mismatch at −40, 27 and 125 °C. The conversion law with the kit's NF(T) (spotsigma/law.py) is judged by temperature_error at every corner and by tests/test_law.py (a value at 27 °C worked by hand, round trips, a reading 20 % high).
   * - R2
     - y = (x − v0)/m with v0 the input-referred offset doubles the offset.
     - serious
     - y = (x − vo)/m with vo = −m·v0, so y = x/m + v0.
     - spotsigma/trim.py writes y = x/m + v0 (Trim.correct). tests/test_trim.py checks captures with an offset of each sign and the correction itself, and mean192 applies it (mean192_error, tests/test_mean192.py).
   * - R3
     - Rising and falling v0 differ by the lag of the leaky integrator, so a one-step agreement test refuses good captures.
     - serious
     - Agreement tolerance from the lag estimated from the capture.
     - The trim accepts rising and falling v0 apart by up to twice the lag p/(1 − p) estimated from the capture, plus two steps. trim_reference (the reference capture is accepted, its two passes 16 steps apart) and tests/test_trim.py (a p = 0.99994 capture accepted, truncated and garbled captures refused, trim_reference_bad_captures).
   * - R4
     - For p above 0.9998 the 011 range is a few ramp steps wide, so equation 12 cannot see a failed OTA.
     - serious
     - p reported with its ramp floor, model p from the OTA gain and the block decay.
     - The trim reports p with the floor 1 − 4·sqrt(r/fs) of the ramp (0.985 on the 2^17-cycle ramp) and flags it only below. tests/test_trim.py reads captures at p = 0.999, 0.9999 and 0.99994 at 0.990 to 0.991 and leaves them unflagged. The model's p comes from the OTA gain with Cs, Ci and the summing-node capacitance, checked against the decay in a block run (model bench, model/extract.py).
   * - R5
     - A plain count of 16384 cycles carries 0.68 K of quantization into the reading.
     - serious
     - Triangular-window decimation of each chopped half in the sequencer.
     - function_typical (chopped triangular reading of 256 bits), tests/test_decimate.py, and temperature_error, whose 16384-cycle conversions are decimated with the same window (spotsigma/tempsense.py).
   * - R6
     - Cs mismatch times the gap between input and reference common mode is an offset that the ramp trim cannot remove.
     - serious
     - Reference common mode 0.75 V, test input within 0.2 to 1.3 V, BJT swap as a system chopper.
     - function_typical, whose reading is chopped by the swap from the sequencer.
   * - R7
     - A Cs plate at a high reference level pumps charge into an sg13_lv monitor node.
     - serious
     - Every level on the input side of Cs is at most 1.3 V, the mux output is parked at vss between selections, the phases stop when en is low.
     - lv_node and npn_vce (stress bench: supply ramp, en low with the clock running, select change from tin at 1.3 V to each monitor).
   * - R8
     - Offset drift with temperature and supply after one 27 °C trim.
     - serious
     - Cancelled to first order by the chopping of R6.
     - function_typical for the chopped reading, and temperature_error, which takes the model's parameters from block runs at −40, 0, 27, 70 and 125 °C at each corner and one trim at 27 °C.
   * - R9
     - A whole-circuit cycle costs seconds, so long transistor runs do not fit in CI.
     - moderate
     - 192-bit points run side by side, a 256-cycle temperature run, the logic through d_cosim, one cycle timed first.
     - CPU table in the README.

Review of the curvature network, bias distribution and monitor reference
------------------------------------------------------------------------

The sensing core gained an rppd below each rsil, the generator exports its mirror gates and two 2 µA legs, and the monitors are read against vss. The review worked these changes on the kit's models with ideal mirrors, so mirror mismatch was carried as a current error.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The kit's plain 1:8 excess at the real unit current is +1.61, +2.76 and +4.47 % at −40, 27 and 125 °C, so the first ratios (rppd 0.0042, rsil 0.052) leave +0.35 to +0.55 %.
     - minor
     - Ratios fitted to the kit: rppd 0.0040 and rsil 0.0545 of the PTAT resistor, residual below 0.04 % at typical. The fit and the earlier attempts are in doc/attempts/dvbe_error.rst.
     - dvbe_error at −40, 27 and 125 °C, every corner
   * - C2
     - The resistor corners move rsil against rppd by −4.4 % (bcs) and +3.6 % (wcs), which leaves +0.26 to +0.40 % and −0.20 to −0.30 %. At 3σ of the independent sheet resistances ΔVBE moves ±1.25 % at 125 °C, about twice the single-rsil network.
     - moderate
     - No circuit fix. A resistor-corner line of 0.5 % in the ΔVBE budget and 0.25 K in the temperature budget. The sheet-resistance spread is a global variation that the mismatch run does not draw, so it belongs to the corners and to the 27 °C trim.
     - dvbe_error at slow_cold and fast_hot (res wcs and bcs); temperature_error (pending)
   * - C3
     - With a net correction of −4.5 % at 125 °C, a 5 % unit-current error moves ΔVBE by 0.2 %, so the plan's 15 % current-error allowance costs 0.6 % and the corner case sums to 1.19 %.
     - serious
     - The unit-current error is held down: four and 32 npn13G2 in the generator and 100 µm² in each gate-tied nMOS. Mean plus 3σ of 20 samples is 0.39 % at 125 °C, typical.
     - dvbe_error_mismatch at −40, 27 and 125 °C
   * - C4
     - The OTA input common mode spans vcmi − 0.10 V to vcmi + 0.54 V across the modes, and the top of the range occurs at ff, 125 °C.
     - holds
     - None needed, the claim holds. The OTA input stage is checked at fast_hot.
     - ota rows at fast_hot; monitor bench at fast_hot

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Counting from v1 on a ramp stops where the count returns to zero, which can happen within two cycles of v1 when the first bits are +1, −1, so two starting phases in ten give v2 ≈ v1.
     - serious
     - The characterization engine must ignore returns to zero until the count has reached 64 in the direction expected for the ramp, and its bench must start from ten successive phases.
     - rtl/spot_sigma_char.sv arms the return to zero only after the count reaches 64 in the ramp's direction. logic_bench runs it around the model from ten successive starting phases, and the planted fault fault_logic (no arming) fails it.
   * - S2
     - A single rsil corrects 1.84, 2.3 and 2.95 % where 1.2, 2.2 and 3.7 % are needed, so no sizing of it meets the ΔVBE row.
     - serious
     - The rppd and rsil network of C1.
     - dvbe_error and dvbe_error_mismatch

Review of the first circuit
---------------------------

The whole circuit at its first cut was reviewed the same way, by reading every netlist, bench and script and by whole-macro runs on a copy. The cases below are the ones it found, with the runs that cover them now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A plain mean of 192 bits moves in steps of 2/192 = 0.0104 FS, and at 0 and ±0.5 FS the idle patterns (period 2 and 4) divide 192, so an offset up to about ±5 mV or a gain error up to about 1 % can still print raw_error_fs = 0.
     - serious
     - mean192 prints count_step_fs and the triangular-window reading of the same 192 bits (triangular_error_fs) beside the plain figure. The README states what the plain row resolves. The model starts from the transistor run's integrator state, read in phase 1 before the first counted decision, and converts the same 192 cycles (model_agreement).
     - mean192 at typical, vin_fs = 0, once as is and once with 5 mV added to tin_p (schematic, gear, reltol 1e-3): the plain mean moved from 0 to 0.0104 FS (one count) and the triangular reading from 0 to 0.0085 FS. At vin_fs = +0.5 both read exactly 0.5. tests/test_post.py checks the two figures with a known pattern. In the clean-clone run of 7a9367f the model, started from the transistor integrator state, reproduced every counted bit in the eight finished 192-bit runs (model_gap_fs 0), and after each corner's trim error_fs was at most 0.00063 FS; tests/test_mean192.py checks the instant of the state and the trim.
   * - V2
     - The OTA input common mode follows charge balance on the summing node (vcmi + 0.75 V − the selected input's common mode), and the ota bench ran at one common mode only.
     - moderate
     - None to the circuit. The ota bench runs every loop figure at the input common mode of a 1.3 V test input and at 0.1 V (below the monitors), with vcmi from a copy of the integrator's level network. The rows hold from an OTA input common mode of 1.10 V (slow_cold, 1.3 V test input) to 2.74 V (fast_hot, 0.1 V), so the test input keeps 0.2 to 1.3 V on each pin. A conversion started 32 cycles after leaving a 1.3 V test input reads the nMOS monitor as one started 200 cycles after: 0.4233, 0.4242, 0.4233, 0.4223 FS for settle lengths 32 to 35, and 0.4233, 0.4223, 0.4233, 0.4242 FS for 200 to 203, where one count is 0.00095 FS. Rerun with the extracted core (this session, before the nMOS monitor was resized to 6/2 µm): 0.42235, 0.42329, 0.42235, 0.4214 FS for 32 to 35, and 0.4214, 0.42046, 0.4214, 0.42235 FS for 200 to 203. With the 6/2 µm monitor the monitors' input common mode falls to 0.107 V at fast_hot, still above the 0.1 V that the ota bench covers.
     - ota_gain, ota_phase_margin, ota_cm_phase_margin at two common modes and every corner; ``make select_change`` (slow_cold, reltol 1e-4, outside CI; first on the schematic core, then on the extracted core)
   * - V3
     - The sequencer raises en and sets sel on the same edge, but enabling straight into a monitor select was never stressed, and the Cs input plates reached 1.64 V and the mux output 1.48 V after enable.
     - serious
     - Six park switches on enb_h hold the left plates, right plates and summing nodes at vss while disabled, and each right plate takes its phase-1 level through rppd, now about 75 kΩ on the plate side of its switch (W10). The stress bench selects mon_n and then mon_p while disabled and enables into each. In the clean-clone run of b060374 (whole-circuit option set in the stress bench) the plates still reach 1.47 V (slow_cold), 1.49 V (typical) and 1.49 V (fast_hot); the run of 9ad6b4f read 1.43, 1.46 and 1.50 V for under 1 ns at the start of phase 1, from the channel charge of the closing switches, while the sg13_lv nodes stay at or below 0.73 V and VCE at or below 0.83 V. Bringing the plates to 1.3 V needs the switch charge cut and was not attempted.
     - npn_vce and lv_node at every corner (stress); plate_max_v printed
   * - V4
     - The function bench read its reference one cycle late: the decision counted on edge k + 2 was made on the sample taken 470 ns after edge k, but the trace was read at t − 1.03 µs.
     - moderate
     - The sample instant is two cycles less 470 ns before the counting edge. The README says what function_typical checks and what it resolves.
     - tests/test_post.py (a known step that a half-cycle or one-cycle error moves); function_typical
   * - V5
     - The macro's simulation is fragile at start, and the avdd-before-dvdd ramp of the whole macro was open.
     - serious
     - Fixed. Every whole-circuit deck runs one option set (gear, reltol 1e-3, KLU, gmin 1e-10, trtol 1), the floating nodes that left the rails at enable are fixed, and the plates and summing nodes are parked while disabled. The cause and the runs are in the design notes (whole-circuit simulation).
     - ``make powerup`` on the extracted core (outside CI): all four cases start at every corner; stress and ptat_startup in CI
   * - V6
     - CI's spec check took 63 minutes on 8 cores against an aim of 30.
     - moderate
     - Not met. The cuts and the attempts on the cost of a cycle are in doc/attempts/ci_time.rst, and ci:spec_minutes stays on signoff/pending.
     - CI wall time and the CPU table in the README

Review of the drawn core and the model
--------------------------------------

The project with the drawn core, the model, the trim, the engine and the flow was reviewed the same way, by reading every netlist, the layout script, the model, the extraction, the engine, the trim, the conversion law and the benches, and by runs on copies. The rows below are its cases. A row whose fix is not made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A ramp that starts at another sub-step phase against the clock leaves v0 outside its bound in 6 of 40 captures (up to 2.6 times the bound), because each pass's v0 lies on a one-step grid and the rising and falling lags do not cancel to half a step.
     - serious
     - The engine sums the count over two 64-cycle halves after v1 and two that straddle v2, and the trim takes v0 where the trend at the end returns to the level before v1, with no parity grid. The tester runs two ramp pairs half a step apart, and the trim averages the four passes (review of the trend estimator, T1). Through the RTL engine the reference set holds 0.571 of the bound over ten phases and three starting states.
     - trim_reference_v0 as the worst over 10 phases and 3 states through the RTL engine. tests/test_trim.py sweeps the same on an offset of 41 mV, a gain of 1.2 with a 31 mV offset and a leak of 0.99 through the engine's reference counts (worst 0.604, 0.769 and 0.501).
   * - W2
     - Garbled captures (v2 late by 100 steps, 0.1 % bit flips, a 10-bit slip) are accepted away from the reference parameters, and the lag allowance grows to 176 steps as p rises.
     - moderate
     - Each pass is checked on its own: the extreme's plateau (its first and last cycle) is centred within 100 cycles of the midpoint of v1 and v2, the end window straddles v2, and the trend's continuous return lies within 4 cycles of v2. The two ramp pairs must give each pass's v0 within 2 steps. The lag allowance takes p clipped at its ramp floor (at most 160 steps). A refusal names the check and its figures.
     - trim_reference_bad_captures over 46 garbles: 26 edits of the RTL capture and 5 bitstream garbles (0.1 % flips, a 10-bit slip, swapped passes, a stream cut short, v2 late by 100 steps) on each of four parameter sets. tests/test_trim.py holds each refused.
   * - W3
     - The leak flag does not flag p = 0.99, which costs about 2.5 K at 125 °C.
     - moderate
     - The flag is set below 1 − 3.5·sqrt(step) (0.98703 on the 2^17-cycle ramp). In a model sweep over 10 phases and 3 states on three sets of (g, t, a, b), p = 0.99 read at most 0.98670 and p = 0.99999 at least 0.98726. In the model conversion of doc/leak_budget.py a leak of p = 0.995 costs up to 0.54 °C and p = 0.99 up to 2.17 °C (README, Trim).
     - tests/test_trim.py: the p = 0.99 capture is flagged, the p = 0.999 to 0.99994 captures are not, and every pass of the sweep at p = 0.99 is flagged.
   * - W4
     - A 10 mV offset, a 2 % gain error, p = 0.99, a doubled g or t = 50 mV each keep the plain 192-bit gap at or below 0.0104 FS, so model_agreement cannot see a wrong model.
     - moderate
     - mean192 prints the gap of the triangular readings (model_triangular_gap_fs) and the fraction of agreeing bits (bits_agreeing_fraction) beside model_gap_fs. With the model alone (doc/model_gaps.py, the README table), a 10 mV offset and a 2 % gain error keep both gaps under 0.02 FS and drop the agreeing fraction to 0.53 to 0.63 at every input but the gain error at 0 FS, which none of the three sees. The two new figures are printed and not judged by a limit.
     - tests/test_mean192.py (known gaps and fractions, both orders, refused inputs).
   * - W5
     - The parameter extraction stops on a degraded block instead of measuring it (a ±3 mV staircase against a 4.4 mV comparator offset σ, no fallback for the gain deck, p from the gain formula), which is why fault_circuit_model is not caught.
     - serious
     - A coarse staircase of 4 mV steps over ±78 mV places the fine one, a sweep of 21 operating points gives the OTA gain where the small-signal run stops, and p is the decay wherever 1 − p_decay reaches 1e-4 (the gain formula otherwise, the two printed and compared). fault_circuit_model is now a slip in the integrator (the gate plates of the switched common-mode capacitors on the summing nodes in phase 2), which the model bench reads as p = 0.953 from the decay against 0.99999 from the gain, and which moved temperature_error to +21.9 °C at every corner in runs of a patched copy.
     - tests/test_extract.py (a comparator with 40 mV of offset read within 1 mV, a behavioural OTA of gain 25 and the OTA with its cascodes on vss measured by both gain runs) and the fault_circuit_model entry of signoff/spot_sigma.toml.
   * - W6
     - The model and the ΔVBE rows take the unloaded DC ΔVBE, while at slow_cold and −40 °C the ΔVBE that Cs samples is 0.13 % higher (about +0.3 K), because the 1-unit leg settles through the right plate's 150 kΩ.
     - moderate
     - The temperature bench feeds the model the ΔVBE that the two Cs hold where the right plates open (benches/dvbe_sampled.sp: extracted core, mux, clock generator and integrator, biased with the generator's settled outputs of the dvbe run, four cycles in both swap states, each state after a vrefp and after a vrefn phase 2, weighted by the share that the modulator gives each reference), and prints it beside the DC value of the dvbe bench. With the right-plate resistor moved to the plate side the difference at slow_cold and −40 °C first grew to 0.42 %; the resistor is now about 75 kΩ (145 µm), which brought it to +0.067 % there, with +0.057 % at typical and +0.064 % at fast_hot, each at −40 °C (tempsense at the three corners on the circuits of 937bf70 and the sampling deck of 56bb05e; design notes, OTA and integrator). The temperature error at the three corners is −0.60 to +0.18 °C in those runs. The ΔVBE rows still judge the DC value of the dvbe bench.
     - temperature_error and temperature_error_stretch at every corner from the sampled ΔVBE, with sampled_dc_pct printed at each temperature; tests/test_tempsense.py (the weighting, a sampling log, a cut or garbled log, the repeat of a stopped run).
   * - W7
     - A whole-circuit cycle costs 7 to 11 s of CPU time at trtol 1, and at ngspice's default trtol of 7 every run stops with a timestep error at a phase start, at the comparator decision or in the supply ramp. The 32 dummy PMOS of the drawn core cost 11 % of a cycle.
     - serious
     - The stops are Newton failures of one step where a cascade or a regeneration starts after a quiet stretch (the two phase starts and the StrongARM), and the kit's PSP103 does not recover from them, because it has no voltage limiting and ngspice restarts an OSDI device from the failed iterate. The same clock generator with level-1 MOSFETs runs at trtol 7, so the circuit is not changed there. trtol 7 holds only with chgtol = 1e-15 and breakpoints through the supply ramp, which take back nearly all that it saves (232 s against 246 s for a 40 µs function run at typical), and trtol 2, 3 and 4 without chgtol stopped 8 of 9 runs at clock edges, so every whole-circuit deck keeps trtol 1. The dummy ring is drawn as 8 long devices in place of 32 (about 8 % of a cycle), and the offset bench takes a 5 ns maximum step in place of 1 ns. The clean-clone run of ded1646 took 58 minutes for the spec check and 30 for its longest run against the 30 and 20 aimed for (69 and 36 in the run of e7a0744, 83 and 42 in that of 2acb1a0, from the same decks); that item stays on signoff/pending, with three attempts on the cause in doc/attempts/ci_time.rst.
     - The table below. A 40 µs function run at typical gives the same 34 decisions, one by one, with 32 and with 8 dummies at trtol 1, and at trtol 7 with chgtol = 1e-15. CI wall time and the CPU table in the README.
   * - W8
     - The corner crossings that the specification's ranges allow were run for ptat_gen and sense_core only.
     - moderate
     - Every block's shortest bench ran once at the four crossings (``make crossings``, benches/crossings.toml, outside CI). The mux's on-resistance missed its 2.7 kΩ target at ff, 125 °C and 3.0 V (3.56 kΩ) and its pass gates are 1.5 times wider (2.34 kΩ); the OTA's cascode bias device is 1/3 µm for the same crossing. Every row then holds at every crossing.
     - The crossing table in doc/design_notes.rst (Corner crossings), from the run of the circuits of 937bf70; tests/test_crossings.py for the table's reader.
   * - W9
     - temperature_error runs nominal devices only, and the trim's gain m cancels in the error, so the row does not exercise the trim.
     - moderate
     - ``make temperature_mismatch`` runs the temperature bench on 20 fixed-seed mismatch samples at typical, each with its own 27 °C scale, and prints the mean and the mean ± 3σ at −40, 0, 70 and 125 °C (27 °C is zero by construction). Its run of 33c22d0 gave all 20 samples: mean ± 3σ within −0.572 and +0.395 °C, the worst −0.57 °C at 125 °C (README). An earlier run lost one sample to the OTA gain sweep at 0 °C, whose fit now leaves out the held point (design notes). The README says that m cancels in the error.
     - benches/temperature_mismatch.toml (outside CI, about 10 CPU-minutes a sample) and the datasheet's section from that run.
   * - W10
     - The Cs plate overshoot (1.47 to 1.49 V) comes from the right plate sharing charge with slowp when p1r closes while p1 is still high, not from switch charge.
     - minor
     - The resistor sits on the plate side and the switch, on p1e, on the ib_int side, and the NOR that drove it is gone: with a 1.3 V test input the plates reach 1.31 V at the start of phase 1. A second overshoot remains at the start of phase 2 in the first cycles after a change from a monitor to a 1.3 V test input, 1.45 to 1.53 V, while the mux switch is open (p2e joins the summing node 0.4 ns before p2 joins the reference). The mux output stays at or below 1.32 V and lv_node at or below 0.69 V, so plate_max_v stays on signoff/pending, restated as that figure with its cause.
     - stress at the three corners (plate_max_v, plate_min_v, right_plate_max_v and right_plate_min_v printed); signoff/pending.
   * - W11
     - After enable into a 1.3 V test input the summing nodes go to −0.29 to −0.46 V for two or three cycles, because the phases run before the generator has started, and stress reads maxima only.
     - minor
     - ptat_gen gives a started output (a third-size mirror copy against its own 0.1 µA sink, through a slow inverter), and clock_gen starts its phases on it. started rises 2.3 to 3.2 µs after enable, at 57 to 86 % of the final current, and stays at vss while disabled. The lowest summing-node level in the stress run is −0.016 to −0.019 V at the three corners. The added devices sit at the end of the generator, so each fixed-seed mismatch sample draws other numbers for every device after them (README, Results).
     - stress at the three corners (sum_min_v, plate_min_v); startup prints started_us, started_fraction and started_off_v.
   * - W12
     - ptat_startup judges start-up against its own final value, and the ota bench biases with an ideal current 8 % above the generator at slow_cold and 14 % below at fast_hot.
     - minor
     - The startup bench copies the generator's PTAT resistor under (kT/q)·ln 8 and takes the time at which the unit current stays within 10 % of that expected value, beside the time to within 5 % of its own final value; a current that ends outside the band counts as not started. The settled current lies +0.8 % (slow_cold), +3.3 % (typical) and +5.7 % (fast_hot) above the ideal expectation, the kit's npn13G2 excess over (kT/q)·ln 8. The ota bench biases the OTA from the generator (1.43, 2.05 and 3.03 µA at the three corners) with vcmi from its ib_int node.
     - ptat_startup (the larger of both times) and the three OTA rows at every corner; the crossing table.
   * - W13
     - Pin tables gave bit valid 10 ns after clk rises; ΔVBE rows named no swap state.
     - moderate
     - bit: stable from clk falling until after the next rise. ΔVBE rows: the average of both swap states.
     - No run; documents only.

W7: before and after at typical
-------------------------------

Before is the drawn core with 16 dummy pairs (32 devices, commit f40a190), after is the ring of 8 long dummies (commit e7a0744); both runs are at typical, trtol 1, on the extracted core, each bench run through ``signoff sim`` at its nominal devices. Every figure is within its resolution: the plain 192-bit mean steps by 2/192 = 0.0104 FS, the triangular reading by one slip of the modulator's idle pattern, 14/4704 = 0.0030 FS, and the 64-cycle monitor code by 0.0037 FS.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before (32 dummies)
     - After (8 dummies)
     - Resolution
   * - 40 µs function run: decisions that differ, of 34
     - (reference)
     - 0
     - one bit
   * - mean192 at −0.5 FS: raw error, model gap, agreeing bits
     - 0, 0, 192
     - 0, 0, 192
     - 0.0104 FS
   * - mean192 at −0.5 FS: triangular reading
     - −0.497024
     - −0.5
     - 0.0030 FS
   * - mean192 at −0.5 FS: error after the model trim
     - 0.000600
     - 0.000600
     - 0.0104 FS
   * - mean192 at 0: raw error, triangular reading, model gap
     - 0, 0, 0
     - 0, 0, 0
     - 0.0104 FS
   * - mean192 at 0: error after the model trim
     - 0.000007
     - 0.000007
     - 0.0104 FS
   * - mean192 at +0.5 FS: raw error, model gap, agreeing bits
     - 0, 0, 192
     - 0, 0, 192
     - 0.0104 FS
   * - mean192 at +0.5 FS: triangular reading
     - 0.5
     - 0.497024
     - 0.0030 FS
   * - mean192 at +0.5 FS: error after the model trim
     - 0.000586
     - 0.000586
     - 0.0104 FS
   * - Model trim at typical: gain, offset
     - 0.99882, −0.0069 mV
     - 0.99882, −0.0069 mV
     - not a count
   * - function: chopped reading error
     - 0.000221 FS
     - 0.000221 FS
     - about 0.001 FS
   * - function: power
     - 0.225168 mW
     - 0.225168 mW
     - not a count
   * - monitor: nMOS code, nominal devices
     - 0.24632 FS
     - 0.24632 FS
     - 0.0037 FS

The one figure that moved is the triangular reading at ±0.5 FS. At ±0.5 FS the modulator idles in a 1110 (or 0001) pattern, and the triangular window weighs each bit by its place in the window, so a slip of the pattern by one cycle inside the first 96 bits moves the reading by 14/4704 FS while the plain mean stays where it was. Before, the slip fell in the run at −0.5 FS, after it in the run at +0.5 FS; the raw means, the trimmed errors and the model gaps are the same. The mismatch rows moved by more, because the kit draws each device's mismatch in netlist order and the fixed-seed samples are other samples with fewer devices (README, Results).

Cases not run yet
-----------------

- The corner crossings ran each block's shortest bench once (``make crossings``), not the whole macro, so no whole-circuit row (mean192, function, monitor, stress, power) has been run at a crossing.
- Mismatch runs at typical only: the offset (20 samples), the ΔVBE rows (20), the monitor code (8) and the temperature error over mismatch (20, outside CI). None runs at slow_cold or fast_hot.
- The stress bench ramps both supplies together. avdd coming up 10 µs before dvdd starts at every corner in the whole macro (``make powerup``, V5), a run on the circuits before the started output and the plate-side resistors; it has not been repeated since.
- The select-change run (``make select_change``) is also from before those changes.
- The rerun of a stopped whole-circuit deck on another time grid has run once in a clean clone (1d539ea, monitor sample 8 at typical); mean192 has the same rerun, and none of its runs has stopped yet. The function bench, a deck that signoff runs, has no rerun.

Review of the trend estimator
-----------------------------

The trend of the count in the engine, the extreme's first and last cycle, and the trim that uses them were reviewed before design from the specification, the plan and the proposed change alone. The reviewer wrote the model and the engine again in numpy and worked the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - One ramp pair misses the v0 bound away from the reference: 1.15 with a and b 3 mV up, 1.25 with 20 mV up, 1.28 with 30 mV down and 1.15 at (p, g) = (0.99, 0.5), over ten phases and three starting states.
     - moderate
     - The tester runs a second ramp pair half a step on, and the trim averages the four passes. In the same sweep the worst fell to 0.55 to 0.84, and to 0.998 at p = 0.98.
     - trim_reference_v0 and the sweep of tests/test_trim.py on three sets away from the reference.
   * - T2
     - The extreme's first cycle lies about 3800 cycles before the midpoint of v1 and v2, where the count enters its plateau, and outside the 01 range, so a check on it alone refuses every clean capture or passes every flipped one.
     - serious
     - The engine also keeps the last cycle at the extreme, and the trim checks the plateau's centre against the midpoint of v1 and v2 within 100 cycles. Clean captures gave −61.5 to +20.5 cycles over twelve parameter sets.
     - tests/test_trim.py (the extreme off centre, 0.1 % flips on four sets) and trim_reference_bad_captures.
   * - T3
     - The lag allowance with p clipped at the floor accepts a 100-cycle stall in the 01 plateau of one pass (v0 off by 50 half steps) and a 10-bit slip (7.9 half steps).
     - serious
     - Not the suggested model prediction of the lag, which needs g. The two ramp pairs must agree on each pass's v0 within 2 steps, which a garble of one capture breaks (the 10-bit slip gives 5.7 steps). A garble that falls the same way on both pairs is not caught by it.
     - The 10-bit slip of trim_reference_bad_captures on four sets.
   * - T4
     - 0.1 % random flips are accepted, with v0 off by up to 52 half steps.
     - serious
     - The plateau check of T2 and the pair check of T3. The flipped capture of each of the four sets is refused.
     - trim_reference_bad_captures and tests/test_trim.py.
   * - T5
     - The added results take the logic to about 0.080 mm² of cells, and about 292 ungated flip-flops cost about 10 µW of clock power.
     - minor
     - None. The flow run of the engine of 58d6d45 gave 0.084 mm² of cells (5,818 cells, 804 flip-flops) on a 427 by 427 µm die, and 110 µW at the slow corner with OpenSTA's default switching activity, which only gives the scale. The results are loaded once a pass, so clock gating of the result words would save most of their clock power; it is not built.
     - The flow bench and doc/flow.rst.
