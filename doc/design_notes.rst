Design notes
============

Each entry is a failure met during design, with its cause and the fix that stands in the sources.

Sensing core and PTAT generator
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - A single rsil of 0.023 of the PTAT resistor in the 1-unit leg left −0.34, +0.31 and +1.30 % of ΔVBE error at −40, 27 and 125 °C, and a retuned rsil of 0.028 still left −0.73 to +0.66 %.
     - rsil against rppd changes by a factor of 1.60 from −40 to 125 °C, where the kit's excess of NF, VER and RE over (kT/q)·ln 8 changes by 2.74.
     - An rppd of 0.0040 of the PTAT resistor carrying both currents below an rsil of 0.0545 that only the 1-unit current passes. The rppd term moves the correction down by a temperature-flat amount, which matches the slope (residual below 0.04 % at typical).
   * - ΔVBE mismatch reached 0.72 % (mean plus 3σ at 125 °C), with most of it from the PTAT current.
     - The kit gives every npn13G2 instance its own 10 % area factor, so a 1 and 8 pair spreads the unit current by about 5 % (1σ), which scales the 2 to 4 % correction.
     - Four and 32 repeated npn13G2 in the generator. Mean plus 3σ fell to 0.39 %.
   * - The generator stayed dead after the supply ramp.
     - The first start-up latched its sense node, and vbp lagging avdd during the ramp flipped the latch early.
     - A static comparison of a mirror copy against a 0.1 µA sink in place of the latch.
   * - The generator settled in a low-current state with the nMOS gates at 0.6 V.
     - The detector sensed the nMOS gate node, which tripped before the mirror conducted.
     - The detector senses a copy of the mirror current (gate vbp).
   * - Start-up took 50 to 60 µs.
     - The detector saw the injected current itself and throttled the injection near 0.1 µA, which then slewed the 5 pF on vbp slowly.
     - The decision is taken from a mirror copy against the sink, which the injection does not reach.
   * - Timestep too small in an npn13G2 at the enable edge.
     - The long sink pMOS had their gates on enb_h, and their gate area kicked the reference node far below vss.
     - Gates at vss and a small enable switch below them.
   * - An emitter node sat at −0.26 V while disabled, and re-enable failed with a timestep error.
     - A fast pull-down of the nMOS gate node coupled the emitter below vss.
     - Slow gate pull-down (0.45/5 µm) and small clamps on both emitter nodes.
   * - Timestep too small in an npn13G2 during a supply ramp with en high at −40 °C.
     - npn13G2 self-heating stalls ngspice near zero current when cold.
     - The dvbe bench raises en after the supply is up, with a 0.1 µs maximum step. The start-up bench keeps en with the supply and passes at every corner.
   * - weak1 and weak2, the nodes between the generator's two 0.3/150 µm sink pMOS and their enable switch, fell to −13 V at slow_cold and −9.6 V at fast_hot in a 3 µs supply ramp with the switch open.
     - They are floating drains, and the quasi-static channel charge of the long pair is drawn from them as avdd passes the threshold.
     - The drain junctions of two off 0.45/0.5 µm nMOS hold both nodes above −0.6 V. wref moves by less than 0.1 mV, and dvbe_error is unchanged (−0.15 to +0.27 %, dvbe at three corners).
   * - inj, the node between the start-up injector (gate ok) and its enable switch (gate enb_h), fell to −4.5 V for about 1 ns at enable in whole-macro power-up runs at typical (7.7 V across the injector).
     - Both pMOS are off while disabled, so inj floats, and the channel charge of the two gates turning on at enable was drawn from it, which also dragged ok down through the injector's gate.
     - The enable switch is gone and the injector drives vg directly: xmoffk already holds its gate at avdd while disabled. A node parked at avdd in its place still fell to −4.0 V, so parking alone was not enough. ptat_startup reads 3.8 µs at slow_cold (startup bench), and dvbe_error at typical is unchanged (0.032 % at 125 °C).

Sensing core layout
-------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - LVS found no rppd in the layout ("the resistor has no EXTBlock (111/0)").
     - Magic's GDS has no EXTBlock over rppd, and the body lies on PolyRes (128/0), so EXTBlock grown from the poly heads alone left the body uncovered.
     - layout/extblock.py adds GatPoly plus PolyRes of each rppd cell, grown by 0.18 µm, on 111/0 inside that cell.
   * - DRC LU.a: 36 P+ Activ regions in NWell more than 20 µm from an nSD-NWell tie.
     - A ring around the 160 µm wide PMOS block was the only tie.
     - An hv n-tap strip across the block in every channel between rows, joined to the ring.
   * - DRC TGO.f: ThickGateOx narrower than 0.86 µm on the top of the n-tap ring.
     - A 0.3 µm hv n-tap strip with no device within the bridging distance gets only 0.84 µm of ThickGateOx.
     - Tie diffusion drawn 0.6 µm wide.
   * - DRC Cnt.b at the joints of the tie strips and the ring.
     - The contact rows of both strips overlapped.
     - Strip contacts stop 0.6 µm short of each end.
   * - Block dvbe bench, schematic, fast_hot at −40 °C: timestep too small in the core's npn13G2 once a replica unit was added for the operating-point print.
     - The replica's gate loaded vbp and changed the start-up.
     - The replica's gate and drain follow vbp and the generator's unit drain through controlled sources.
   * - The 32 dummy PMOS of the ring, every terminal on avdd, cost about 11 % of a whole-circuit cycle.
     - ngspice evaluates every device in every Newton iteration, whether it carries current or not.
     - The ring is drawn as 8 long devices in place of 16 dummy pairs, one for each of rows 0 and 4 and one for each end of rows 1 to 3, with their poly and diffusion edges where the pairs had theirs, so every unit keeps the same neighbours at the same distances. LVS still matches 50 devices, the nine dvbe figures of the block bench (three corners, −40, 27 and 125 °C) are unchanged in every printed digit, and the wiring capacitance is 871.7 fF. A 40 µs function run at typical took 246 s of CPU time against 266 s, with the same 34 decisions.
   * - ngspice stopped on the core instance ("0 formal but 1 actual params") once the extracted core replaced the schematic.
     - An extracted subcircuit takes no parameter, so selft=0 could no longer be passed to the core.
     - The instance parameter is gone. The whole-circuit decks set rth=0 on the two core npn13G2 models with altermod, which is what selft=0 does in the kit's model. The block benches keep self-heating on.

Comparator
----------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - bit stayed high for every input within ±10 mV.
     - The latch nodes drove the NAND latch directly, and a NAND input loads its node differently in each state, which gave a state-dependent offset above 10 mV.
     - Two equal inverters on the latch nodes ahead of the NAND latch.
   * - Offset σ of 5.7 mV from mismatch.
     - Small input pair (8/1 µm) and short latch devices.
     - 16/1 µm pair and 1.5 µm long latch devices, 4.4 mV σ.

OTA and integrator
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - At ff, 125 °C and 3.0 V, with a 1/8 µm triode device above the cascode bias diode, the OTA's gain fell to 75.3 dB at the 0.1 V input common mode (outputs at 2.81 V) from 82.8 dB at 1.3 V: the pMOS cascodes were leaving saturation at the integrator's hot common mode plus the swing (the crossing's ota deck run with the earlier device).
     - The drop across the 1/8 µm triode device above the cascode bias diode sets the folding sources' vds, and it grows faster with temperature than their saturation voltage.
     - A 1/3 µm device: 84.0 and 84.2 dB at the same crossing, and 81.1 dB in the integrator's own cycles there (model bench, ``make crossings``).
   * - The offset bench stopped with "timestep too small" at the node ib_ota, always at a clock_gen phase edge, at typical only. The same deck with bench phases ran cleanly.
     - A Newton step that fails where a phase starts, which the kit's PSP103 does not recover from (whole-circuit simulation, below).
     - A 5 ns maximum step in the offset bench. At 20 ns, 2 of the 20 mismatch samples stopped at the first clock edge. At 5 ns all 20 ran and gave −6.193 to +5.044 mV at mean ± 3σ, against −6.193 to +5.043 mV at 1 ns in the clean-clone run of 7a9367f, and a run at typical without mismatch took 76 s against 115 s.
   * - Up to 1.64 V on the Cs input plates and 1.48 V on the mux output in the first cycles after enable with the test input at 1.3 V, and about 1.54 V in steady state (stress, typical).
     - The right plate took vcmi through a bare transmission gate, and its phase-1 step (the input's charge plus the summing nodes' common-mode error) reached the left plate faster than the mux path could take it.
     - An rppd in each right plate's phase-1 path, first about 150 kΩ, now about 75 kΩ on the plate side of its switch (the rows below).
   * - With the right-plate switch on a local NOR of p1b and p1eb and its 150 kΩ between the switch and ib_int, the input plates reached 1.47 V (slow_cold) to 1.49 V (fast_hot) at the start of phase 1 (stress, clean-clone runs of b060374, e7a0744 and ded1646).
     - The switch joined the right plate to slowp, which sat at vcmi on about 100 fF between switch and resistor, while p1 was still high and the left plate still floated, so the step between the summing-node level and vcmi reached the left plate at once.
     - The resistor sits on the plate side and the switch, on p1e and p1eb, on the ib_int side, so no node held at vcmi sits beside the plate; the NOR and its inverter (6 devices) are gone. With a 1.3 V test input in steady state the plates now reach 1.31 V, the input plus the charge of the closing switch, at the start of phase 1 (stress at typical, schematic blocks and extracted core, reltol 1e-3). The right plate follows the left plate's step through Cs at the start of phase 1 and reaches 3.08 V (typical) to 3.41 V (fast_hot) before it settles; every device on it is sg13_hv.
   * - With the resistor on the plate side at 290 µm (about 150 kΩ), the ΔVBE that Cs held where the right plates open read 0.42 % above the DC value of the dvbe bench at slow_cold and −40 °C (41.92 against 41.75 mV), 41.67 mV after a vrefn phase 2 and 42.16 mV after a vrefp phase 2 (tempsense at slow_cold, sampling deck, extracted core).
     - The step of each plate at the start of phase 1 settles through the resistor in series with the tap's source, the 1-unit leg of the core (about 30 kΩ at 0.71 µA and −40 °C), and at ss with wcs passives and −40 °C the end of phase 1 still holds a part of it. With the old placement slowp took part of the step at once.
     - A resistor of 145 µm (about 75 kΩ). In the sampling deck at slow_cold and −40 °C the mean of both references read +0.39 % at 290 µm, +0.09 % at 200 µm and +0.05 % at 145 µm above the DC value. The mux path (2.7 kΩ or less) still takes the step about 28 times faster than the plate's resistor.
   * - At the start of phase 2 in the first cycles after the select changes from the nMOS monitor to a 1.3 V test input, the input plate reaches 1.49 V at typical, 1.45 V at slow_cold and 1.53 V at fast_hot (stress at 55.52 µs, this circuit).
     - p2e joins the right plate to the summing node about 0.4 ns before p2 joins the left plate to its reference. The summing node still holds the monitor's charge balance, about 0.3 V above the right plate's phase-1 level, and the floating left plate follows the step.
     - None. The mux switch is open at that instant, so the level reaches neither the mux output (at most 1.32 V at every corner, the 1.3 V input plus its switch charge) nor an sg13_lv node (lv_node at most 0.69 V), and every device on the plate is sg13_hv. A right-plate phase 2 that closes after p2 would take a gate of 6 devices, about 1.2 % of a whole-circuit cycle. plate_max_v stays on signoff/pending as a figure.
   * - After enable into a 1.3 V test input the summing nodes went to −0.46 V (slow_cold), −0.39 V (typical) and −0.29 V (fast_hot) for two or three cycles (whole-macro runs of the design review, W11).
     - The phases ran while the generator was still starting (ib_int at 0.40 V 8 µs after enable), so the OTA had too little bias to hold its summing nodes while the plates switched.
     - ptat_gen gives a started output: a third-size copy of the mirror against its own 0.1 µA sink, through a slow inverter, which holds clock_gen's run_h low until the copy wins. The startup bench reads started 3.2 µs (slow_cold), 2.6 µs (typical) and 2.3 µs (fast_hot) after enable, at 86, 73 and 57 % of the final unit current, and the lowest summing-node level over the whole stress run is now −0.019 V (typical), −0.017 V (slow_cold) and −0.016 V (fast_hot) (stress sum_min_v).
   * - While disabled, the plates and summing nodes kept the charge of the last conversion or of the supply ramp.
     - Both phases are open while en is low.
     - nMOS park switches on enb_h hold the left plates, right plates and summing nodes at vss. With enable straight into a monitor, the sg13_lv nodes stay at or below 0.73 V (stress at three corners, clean-clone run).
   * - The ota bench's operating point failed once vcmi came from a copy of the level network.
     - A B-source current divided by a node voltage that starts at 0 V.
     - A ΔVBE source across a copy of the PTAT resistor, with its current copied by an F source.
   * - The select-change run stopped in an npn13G2 of the generator at 27 µs at slow_cold with reltol 1e-3.
     - The start-up fragility of the whole macro (whole-circuit simulation, below).
     - reltol 1e-4 in that deck, which runs outside CI.

Clock generator
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - The early phases fell only 1.3 ns ahead of the late ones, and cmp rose 1.0 ns after p1.
     - The first RC delay (21 kΩ, 54 fF) was too short for the 3 to 8 ns target.
     - A longer delay, later replaced (next rows).
   * - The whole macro took about 10 s of CPU time a clock cycle, a quarter of it in the first generator (94 MOS with two RC delays).
     - RC delays drove inverters with slow ramps, which cost many time steps and crowbar current.
     - A generator of 50 MOS whose delays are long-channel inverters into small cap_cmim, each followed by a small inverter so that no gate in the path sees a slow ramp.
   * - Bare long inverters gave 8.1 ns of non-overlap and 0.66 ns of skew on the rising p1e.
     - The slow ramp of the long pull-up drove the start NAND, so p1eb fell slowly.
     - A small inverter after every long stage, the late phase as a NAND of p1eb and the sharpened copy, and cmp as a NOR of the same two signals.
   * - With the small inverters the delays fell to 2 to 4 ns.
     - A small inverter is a much lighter load than the gates it replaced.
     - cap_cmim of 37 fF and 84 fF on the slow nodes.

Input multiplexer
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - At ff, 125 °C and 3.0 V the mux's on-resistance at a 1.3 V input was 3.56 kΩ against its 2.7 kΩ design target (input_mux at the crossing ff_hot_3v0, ``make crossings``); settling still took 64.7 ns of the 480 ns phase.
     - At 1.3 V on a 3.0 V supply both devices of each transmission gate have little drive, and less when hot.
     - Pass and join gates 1.5 times wider (3 µm nMOS, 6 µm pMOS): 2.34 kΩ at that crossing and 1.63 to 1.74 kΩ at the others, with the stray gate drive at 0.029 to 0.069 V and the sensing inputs at 0.93 V at most (same run).
   * - The first multiplexer had 152 MOS, a delay chain for every path, and dominated the cost of a whole-circuit cycle although it only switches between conversions.
     - Break-before-make was made separately for every path.
     - A two-level tree (sel0_h picks within a pair, sel1_h picks the pair) with break-before-make inside each level, 62 MOS.
   * - The tree with 0.45 µm select gates gave a gap of 0.35 ns, and a third path's gates reached 1.27 V while both select bits changed.
     - The gap was one gate delay, and the slow rail edges of the two levels overlapped.
     - 3 µm devices in the cross-coupled select gates.
   * - With 3 µm devices on both sides the gap was 2.3 ns, but a stray path's gate drive reached 0.71 V at fast_hot.
     - The opening edges were as slow as the closing ones.
     - Long devices on the closing side only, which brought the stray drive to 0.04 to 0.08 V.
   * - The inner nodes of the second-level select stacks reached −3.7 V (lower_s1) and +4.8 V (upper_s2) for under 1 ns in whole-macro power-up runs, at enable and in the supply ramp.
     - While disabled both devices around each node are off, so the node floats, and the channel charge of the long (3 µm) stack devices is drawn from it when their gates switch.
     - lower_s1 is held at avdd and upper_s2 at vss while disabled by two 0.45/0.5 µm park devices. lower_s1 still dips to −1.3 V for under 1 ns at enable (power-up runs at typical), from the gate that closes on it; the input_mux block bench at slow_cold is unchanged (bbm gap 2.2 ns).

Corner crossings
----------------

Each block's shortest bench ran once at the four crossings that the specification's ranges allow (``make crossings``, benches/crossings.toml, schematic blocks with the extracted core): ss devices at −40 °C and 3.0 V with wcs passives (ss_cold), ff devices at 125 °C and 3.0 V with bcs passives (ff_hot_3v0), ff devices at 125 °C and 3.6 V with wcs passives (ff_hot_wcs) and ss devices at −40 °C and 3.0 V with bcs passives (ss_cold_bcs). The rows with limits are the specification's where it has one (ota, ptat_startup, dvbe_error) and the blocks' design targets otherwise; rows with no limit are printed. The table is written by spotsigma/crossings.py from that run of the circuits of commit 937bf70 (25 December 2026). Every row holds at every crossing. The mux's on-resistance missed at ff_hot_3v0 in the first run of these benches and is mended (input multiplexer, above), and the OTA's cascode bias device was shortened for the same crossing (OTA and integrator, above). The integrator's leak prints as 1 at four digits (p of 0.99999).

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Row
     - Limit
     - ss_cold
     - ff_hot_3v0
     - ff_hot_wcs
     - ss_cold_bcs
   * - OTA (ota)
     - ota_gain (dB)
     - at least 66
     - 83.99 met
     - 84 met
     - 85.94 met
     - 84.07 met
   * -
     - ota_phase_margin (deg)
     - at least 60
     - 87.3 met
     - 86.15 met
     - 87.24 met
     - 86.41 met
   * -
     - ota_cm_phase_margin (deg)
     - at least 60
     - 88.53 met
     - 88.3 met
     - 88.53 met
     - 88.31 met
   * -
     - ota_unity_gain (MHz)
     - at least 10
     - 18.94 met
     - 27.2 met
     - 21.88 met
     - 23.79 met
   * -
     - ota_current (uA)
     - no limit
     - 29.01 to 29.03
     - 60.86 to 60.87
     - 50.75 to 50.76
     - 35.37 to 35.39
   * - comparator (comparator)
     - comparator_offset (mV)
     - no limit
     - 0.00021
     - 0.5002
     - 0.5002
     - 0.00021
   * -
     - comparator_hysteresis (mV)
     - no limit
     - 0.5039
     - 0.4957
     - 0.4964
     - 0.5039
   * -
     - comparator_decision (ns)
     - at most 10
     - 3.125 met
     - 2.74 met
     - 2.188 met
     - 3.125 met
   * -
     - comparator_current (uA)
     - no limit
     - 0.9012
     - 1.349
     - 1.633
     - 0.9012
   * - input mux (input_mux)
     - mux_settling (ns)
     - at most 480
     - 63.1 met
     - 65.69 met
     - 64.41 met
     - 63.1 met
   * -
     - mux_gap (ns)
     - at least 0
     - 2.384 met
     - 3.503 met
     - 2.965 met
     - 2.384 met
   * -
     - mux_stray_gate (V)
     - at most 0.3
     - 0.02874 met
     - 0.05081 met
     - 0.06867 met
     - 0.02874 met
   * -
     - mux_park (V)
     - at most 0.01
     - 2.148e-12 met
     - 2.012e-06 met
     - 2.8e-06 met
     - 2.148e-12 met
   * -
     - mux_input_peak (V)
     - at most 1.32
     - 0.8153 met
     - 0.8416 met
     - 0.9251 met
     - 0.8153 met
   * -
     - mux_on_resistance (kohm)
     - at most 2.7
     - 1.632 met
     - 2.341 met
     - 1.744 met
     - 1.632 met
   * - level shifter (level_up)
     - level_up_rise (ns)
     - no limit
     - 2.395
     - 2.592
     - 2.128
     - 2.369
   * -
     - level_up_fall (ns)
     - no limit
     - 2.287
     - 1.447
     - 1.098
     - 2.288
   * -
     - level_up_duty (ns)
     - at most 10
     - 0.1079 met
     - 1.145 met
     - 1.03 met
     - 0.08107 met
   * -
     - level_up_dvdd_off (V)
     - at most 0.1
     - 1.943e-12 met
     - 4.243e-07 met
     - 4.389e-07 met
     - 1.942e-12 met
   * - clock generator with two level shifters (clock_gen)
     - clock_nonoverlap (ns)
     - at least 10
     - 13.81 met
     - 17.01 met
     - 16.49 met
     - 11.87 met
   * -
     - clock_early (ns)
     - at least 3, at most 8
     - 5.076 met
     - 6.604 met
     - 6.185 met
     - 4.532 met
   * -
     - clock_cmp_delay (ns)
     - at least 0
     - 5.319 met
     - 6.362 met
     - 5.853 met
     - 4.715 met
   * -
     - clock_cmp_lead (ns)
     - at least 0
     - 18.78 met
     - 23.52 met
     - 22.59 met
     - 16.29 met
   * -
     - clock_skew (ns)
     - no limit
     - 0.2583
     - 0.2956
     - 0.2596
     - 0.2536
   * -
     - clock_phase_width (ns)
     - at least 480
     - 486.2 met
     - 481.9 met
     - 482.6 met
     - 488.1 met
   * -
     - clock_stopped
     - at most 0
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * -
     - clock_current (uA)
     - no limit
     - 4.668
     - 5.608
     - 7.986
     - 4.41
   * - integrator with OTA, clock_gen, level_up and comparator (model)
     - integrator_leak
     - at least 0.9998
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * -
     - integrator_gain
     - at least 0.2475, at most 0.2525
     - 0.251 met
     - 0.2511 met
     - 0.2509 met
     - 0.2511 met
   * -
     - integrator_upper (V)
     - at least 0.99, at most 1.01
     - 1.001 met
     - 1.001 met
     - 1.001 met
     - 1.001 met
   * -
     - integrator_lower (V)
     - at least -1.01, at most -0.99
     - -1.001 met
     - -1.001 met
     - -1.001 met
     - -1.001 met
   * -
     - integrator_ota_gain (dB)
     - at least 66
     - 84.76 met
     - 81.11 met
     - 85.95 met
     - 84.82 met
   * - PTAT generator with the core (startup)
     - ptat_startup (us)
     - at most 50
     - 4.013 met
     - 27.51 met
     - 21.32 met
     - 13.38 met
   * -
     - ptat_monitor_n (V)
     - at most 1.32
     - 0.3262 met
     - 0.1804 met
     - 0.1699 met
     - 0.333 met
   * -
     - ptat_monitor_p (V)
     - at most 1.32
     - 0.5296 met
     - 0.4358 met
     - 0.4159 met
     - 0.5433 met
   * - sensing core, extracted, with the generator (dvbe)
     - dvbe_error (%)
     - at least -1, at most 1
     - -0.07913 met
     - 0.3061 met
     - -0.3834 met
     - 0.3981 met
   * -
     - dvbe_bias (uA)
     - no limit
     - 0.714
     - 1.503
     - 1.241
     - 0.8723

Whole-circuit simulation
------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - A whole-circuit cycle cost 10 to 20 s of CPU time at reltol=1e-4, so a 300-cycle run would not fit in the 30-minute limit of one run.
     - About 700 to 1700 time steps a cycle, nearly all within 40 ns of each clock edge, each step evaluating about 400 PSP devices.
     - reltol=1e-3 and KLU in the whole-circuit decks (the block benches keep 1e-4), a slimmer clock generator and multiplexer, and a 4 µs start before reset. About 6 s a cycle at typical.
   * - Timestep too small in a disabled npn13G2 of the generator or the core during supply ramps and at enable in whole-circuit runs, and an operating point that failed with the macro disabled.
     - The kit's npn13G2 self-heating network receives NaN at zero current, and the disabled generator holds its BJTs at zero bias.
     - Self-heating off in the macro (selft=0 passed from cells/spot_sigma.spice; ptat_gen and sense_core keep it on in their own benches, where it moves ΔVBE by up to 0.16 %), gmin=1e-10 in the whole-circuit decks, and in the stress bench rshunt=1e10. The supplies, reference and tester inputs ramp together in the harness, since a tester input above a ramping avdd forward-biases the mux wells.
   * - The function bench first reported a reading error of 0.0097 FS, with the core ΔVBE at 63.3 mV against 53.8 mV at DC.
     - The bench averaged the tap difference over time, including the kick of each Cs connection, which the 1-unit leg recovers from more slowly.
     - The core ΔVBE is taken where Cs samples it, 470 ns into phase 1. The reading error fell to 0.0002 FS.
   * - The right plates of Cs closed about 0.2 ns before the left plates at the start of phase 1, so the floating left plates followed most of the step to vcmi and reached 1.53 V at start-up.
     - clock_gen's p1e rises slightly ahead of p1.
     - The right-plate switch was driven by a local NOR of p1b and p1eb, so it closed a gate delay after both and still opened with p1e. That gate is gone since the resistor sits on the plate side (OTA and integrator). With it the stress bench still read up to 1.64 V on the input plates and 1.48 V on the mux output in the first cycles after enable with the test input at 1.3 V, and up to 0.98 V on mon_n in the first cycle after the select change from the test input to the nMOS monitor, when the right plates step up by the change of common mode (stress runs at the three corners, reltol 1e-4). The sg13_lv limit of 1.32 V holds at every corner, and stress.plate_max_v is printed for the record.
   * - signoff notes for mean192 and stress that their operating point converged only through ngspice's transient fallback, so a node may float or be unsettled at the start.
     - Both start from supplies at 0 V with every block disabled, where the latches and the parked nodes have no defined DC level.
     - None yet. The figures are read long after the supply ramp, the start-up and the settle cycles of the sequencer, and the function bench, with the same start, had no such note.
   * - Whole-macro power-up with en, sel and swap from bench sources at reltol 1e-3 (benches/powerup.sp: en with the supplies, 1 µs and 20 µs after them, avdd 10 µs before dvdd) stopped with "timestep too small" in the supply ramp (avdd 0.5 to 0.9 V), at enable and at clock edges, at every corner with a 20 ns maximum step.
     - The whole solution turns NaN within one time step, at a switching event: a level shifter or latch resolving as avdd passes the thresholds, a clock edge, or enable. The npn13G2 named in the message is the first device that reports non-convergence, not the origin: in the en-with-the-supplies case at slow_cold, the run stops at 0.77 µs with the kit's devices, with Gummel-Poon transistors in place of the kit's npn13G2, and with ideal resistors in place of the r3_cmc models; at typical the two substitutions move the stop from 0.66 µs to 2.0 and 4.1 µs. After the stop every device reads NaN (``show all``). The Sparse solver in place of KLU, cshunt of 1 fF on every node, trtol 1 without XSPICE and reltol 1e-4 each left some cases stopping; which case stops changes with any change of the step sequence. The same symptom is open on the kit (IHP-Open-PDK issue 765, "Convergence issues in transient simulation with switched HBT devices"), where convergence also needed a short time step.
     - The power-up bench runs the whole-circuit option set (gear, reltol 1e-3, KLU, gmin 1e-10) with trtol 1, as XSPICE sets it in the sequencer decks, where ngspice's default trtol of 7 had been in force because the bench has no XSPICE device, and a 1 ns maximum step; the floating inner nodes are fixed (entries above). All four cases then start at every corner (make powerup on the extracted core: worst 9.5 µs at typical, 7.7 µs at slow_cold, 12.1 µs at fast_hot, and avdd 10 µs before dvdd in 7.6, 5.7 and 10.7 µs; sg13_lv nodes at most 0.57 V). With the 1 ns step at trtol 7, after_1us still stopped at slow_cold (14.0 µs) and fast_hot (23.0 µs); with 20 ns at trtol 1, with_supplies stopped at slow_cold. The functional decks keep their 20 ns step.
   * - With the generator's injector and the multiplexer's stack nodes changed, the stress bench (trapezoidal, reltol 1e-4, no XSPICE device, so trtol 7) stopped with "timestep too small" at node clk_h at 61 µs at typical, and at 19 µs with trtol 1 under trapezoidal or gear at reltol 1e-4.
     - The same NaN solution at a clock edge as in the power-up cases.
     - The stress bench runs the whole-circuit option set with trtol 1 (gear, reltol 1e-3, KLU, gmin 1e-10), which ran through at typical before the monitor was resized (lv_max_v 0.69 V, plate_max_v 1.46 V); the clean-clone run named in the README covers the committed circuit at every corner.
   * - In the clean-clone run of 9454ff8 the planted fault fault_circuit_model was not caught: the temperature bench gave no figure at any corner, because the sampling run of the patched integrator drifted −75.7 to −76.8 mV on its summing nodes at −40 °C and the bench refused it.
     - The fault joins the gate plates of the switched CMFB capacitors to the summing nodes in phase 2, so the summing nodes do not hold the common mode that the sampling deck's fitted start assumes; the refusal is an error of the bench, not a failed row.
     - A run whose start drifts more than 3 mV is run again with 20 more cycles before the four sampled ones, which costs nothing where the start holds; the refusal stays for a run that still drifts. Since the entry on the CI time-out of c6a7892 below, the run is first taken again from the settled level that its four summing levels give. On a copy with the fault applied, at typical, every temperature then ran and temperature_error read +21.88 °C at 125 °C, a missed row (``signoff sim`` of tempsense, 1553e80). In the clean-clone run of 1d539ea the fault was caught with temperature_error +21.88 °C; the bench under the fault took 20 to 30 minutes a corner against 10 without it, since every temperature runs the sampling deck twice.
   * - In the same run, mismatch sample 8 of the monitor bench stopped with "timestep too small" 0.86 µs into the supply ramp, in the generator's first npn13G2 (xdut.xbias.xq1_0), so the monitor code's σ and the separation goal had no figure and the run ended SIGNOFF FAIL.
     - The NaN solution of the kit's PSP103 in the supply ramp (whole-circuit simulation, above). The started devices at the end of the generator give every later device of each fixed-seed sample other draws, and this sample's draws meet it.
     - The stop falls at one point of one time grid: the same deck run to 2 µs stopped at 0.86 µs with its 20 ns maximum step and ran through with 10, 19 and 25 ns. The monitor bench is now a command (spotsigma/monitor.py), and mean192 runs the same way: where a run stops, the deck is run again in a new ngspice process with a maximum step of 19 ns and then 21 ns (spotsigma/spice.py), and the bench prints how many runs stopped. The function bench stays a deck that signoff runs, at its three corners with nominal devices, where it runs through. A rerun inside the same deck does not serve, because the sequencer's co-simulation does not start a second time in one ngspice process: such a rerun of this sample ran through, but the sequencer came up with no ports and the logic never answered. In the clean-clone run of 1d539ea sample 8 stopped once and ran through at 19 ns (code 0.250 FS), no other monitor or mean192 run stopped, and the monitor code's σ over the 8 samples is 0.00337 FS.
   * - The whole of .ci/run of 04a788a did not end within the 7200 s that this project's CI gives it; its clean clone here took 7941 s (tests 315 s, spec check 4822 s, planted faults 2776 s).
     - signoff gives each fault of a configuration an equal share of the cores for the whole of its run, 2 of 8 with three faults in signoff/spot_sigma.toml. The temperature bench under fault_circuit_model runs every sampling deck again with 20 more cycles, so its three corners took 1143, 1296 and 1631 s, the third after the first. At fast_hot the longer runs began with the option sets that had stopped the shorter ones, and stopped again (333 s at 70 °C). The cocotb test of the engine was one 266 s simulation.
     - fault_circuit is planted in signoff/ota.toml, the OTA's own configuration, where ota_gain catches it on the schematic, so fault_circuit_model has four cores and runs its corners side by side; the longer sampling run begins with the option set that ended the shorter one (spotsigma/tempsense.py); the engine's streams run as eight cocotb simulations on all cores (pytest-xdist). The clean-clone run of eec2b91 took 6033 s (faults 1353 s, tests 101 s) with the same table to the last digit (doc/attempts/ci_time.rst).
   * - The whole of .ci/run of c6a7892 did not end within the 7200 s of this project's CI: it stopped in the planted faults, after the spec check had passed. Its clean clone here took 5791 s (spec check 4346 s, faults 1325 s).
     - The faults run after the spec check, and their time was the temperature bench under fault_circuit_model: at each of its five temperatures the sampling run drifted (−76 to −146 mV over its four sampled cycles at typical), and the 20-cycle run that followed took about 117 s, so a corner took 1100 to 1350 s, the three corners on three of the eight cores. Stopped at 7200 s after the spec check, that CI run went at least 24 % slower than the clean clone here, where the CI runs of dcd9aca and 1d539ea had gone 4 and 16 % faster than theirs.
     - The drifting run is taken again with its summing start moved to the level that the summing nodes were settling to: the four sampled levels step by the same ratio each cycle (about 0.8 under the fault), which gives that level, and the first sampled level lags the start by one cycle. Under the fault at typical, −40 °C, the levels 1.5899, 1.5592, 1.5340 and 1.5137 V gave a shift of −0.2023 V, and a run from −0.2025 V drifted −0.5 mV. A second run takes the secant of drift against shift, and the 20-cycle run stays where both drift. With the patch applied, ``signoff sim`` of tempsense at typical took 608 s against 1126 s in the run of eec2b91, each temperature needed one such run (drift −0.5 to −1.2 mV), and temperature_error read +21.8836 °C as before; without the patch the bench printed the same figures to the last digit as in the run of c6a7892. In the clean-clone run of 49bf7fd the fault was caught with temperature_error +21.88 °C at every corner, the faults took 760 s against 1325 s, and the whole of .ci/run 5645 s.
   * - A whole-circuit cycle spends 30 % of its time points on rejected steps.
     - ngspice sets trtol to 1 wherever XSPICE devices are present, seven times tighter than its default. The d_cosim sequencer and its bridges are such devices.
     - None. Restoring trtol to 7 (xtrtol=7) cut a 45 µs run from 222 s to 31 s, but stopped the supply ramp with a timestep error at every corner, and xtrtol of 2 to 4 stopped at some corners. Trapezoidal integration at trtol 1 takes 20 % less time and kept the first 39 decisions unchanged, but once the plates were parked it stopped at clock edges in the generator's npn13G2 in 6 of 9 mean192 runs, the function run and 7 of 10 monitor runs of a clean-clone run. The functional decks keep gear.
   * - At ngspice's default trtol of 7 every whole-circuit run stopped with "timestep too small" within 20 cycles. Of 24 runs of the macro at typical with bench controls and maximum steps of 2.5 to 30 ns, 15 stopped 18.6 to 20.5 ns after a rising clock edge, 4 at 518 to 519 ns, 3 at 25.5 to 26.3 ns and one in the supply ramp.
     - Each stop is one time step that does not converge where a switching cascade or a regeneration begins after a quiet stretch. At the p1 start busy2 drags clear2 through its threshold and the start NAND fires p1eb, p1e and p1. The p2 start is the same, and at 25 ns cmp starts the StrongARM. The step has grown to 1.3 to 2.3 ns by then, because the nodes that lead each cascade carry less charge than chgtol (10 fC), which the truncation-error control does not see. The kit's PSP103 has no voltage limiting, and ngspice begins the shortened retries of an OSDI device from the failed iterate instead of a prediction, so every retry fails and the solution turns NaN. The clock generator alone, with ideal clk_h and en_h and 50 fF phase loads, stopped in 1 of 16 runs, and with its level shifters in 5 of 16. The same generator with Berkeley level-1 MOSFETs, which limit each Newton step and predict the retry, ran 16 of 16, and so did a version with Schmitt triggers in place of the four sharpening inverters, which with the kit's PSP103 stopped in 16 of 16 runs at trtol 7 and 13 of 16 at trtol 1.
     - None in the circuit, since the same topology converges with limited models. chgtol = 1e-15 lets the control see those nodes. trtol 7 then ran 22 of 24 whole-macro runs, and both stops fell in the supply ramp, which a breakpoint every 2 ns through the ramp cleared in 72 of 72 runs at three corners. With both, a 40 µs function run at typical gave the same 34 decisions in 232 s of CPU time, against 246 s at trtol 1, so the extra steps take back nearly all that trtol 7 saves, and the whole-circuit decks keep trtol 1. 30 fF on each of the four sharpening nodes cleared the phase starts but not the comparator decision (6 of 24 runs stopped), and 10 fF made the stops more frequent (9 of 16 in the generator alone). doc/attempts/ci_time.rst has the runs.
   * - In a clean clone at a path with capitals (/tmp/ci_cloneF), all nine mean192 runs gave no figure: "cosim_ctrl.vvp: Unable to open input file", with the path printed in lower case, and the logic never answered. The function and monitor decks in the same run converged.
     - ngspice lower-cases a d_cosim model line, the program path included. signoff links the program of a deck bench into its run folder, and mean192 composes its own deck with the full path.
     - spotsigma/spice.py links each co-simulated program into the run folder under a lower-case name and names it from there (tests/test_spice.py). `signoff sim signoff/spot_sigma.toml mean192 --corner typical` in a clone at /tmp/Fix_Clone then gave all three inputs their figures (mean192_error 0.0006 FS at most, model_gap_fs 0). The other corners and the whole of .ci/run were not run on the fix.

Model, trim and temperature
---------------------------

The real-number model (model/spot_sigma_model.sv) steps u(i) = p·u(i−1) + g·(x(i−1) − Q(u(i−1))) on every rising clk edge, with Q = a for u ≥ t and b below t. x is tin_p − tin_n and u is out_p − out_n of the integrator, both in volts. u(i) is the output that phase 2 of the cycle started by edge i leaves, held through phase 1 of the next cycle. The comparator decides on it just after edge i + 1, so the macro's bit after edge i + 1 is the model's bit_out after that edge. A whole-circuit comparison starts the model from v(out_p) − v(out_n) read in phase 1.

model/extract.py obtains the five parameters at one corner from block runs through the signoff header and netlist (the model bench, `python3 -m model.extract`). Other benches call ``extract()`` with a temperature, which is written as a ``.temp`` line after the header and read back from every deck.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Run
     - Circuit
     - Result
   * - bias (op, ac)
     - ptat_gen with diode loads, Cs and Ci as drawn in the integrator
     - the generator's two output currents, Cs and Ci
   * - cycles (17 clock cycles)
     - integrator and ota fed with those currents, clock_gen and level_up on clk and en, a level_up driving q and qb, the comparator on the outputs
     - u before and after every step
   * - threshold_coarse (40 cycles)
     - comparator on a rising staircase of 4 mV steps from −78 to +78 mV at the integrator's output common mode
     - the crossing, within 2 mV
   * - threshold (41 cycles)
     - comparator on a ±3 mV staircase of 0.3 mV steps about the crossing
     - t and the hysteresis
   * - gain (op, ac)
     - ota with Ci and Cs in the phase-2 connection, held at the common modes of the cycles run
     - DC gain A and the OTA input capacitance Cp
   * - gain_sweep (dc, ac), where the gain run stops
     - the same, with the difference of the held summing-node levels swept over ±20 mV in 21 operating points
     - A as the slope of u on the ota input difference, and Cp

The finite-gain leak follows from the charge on the summing node, which sits at −u/A at the end of each phase: 1 − p = Cs / (A·Ci + Ci + Cs + Cp). With y = u(i) − p·u(i−1) = g·(x − Q), g is the change of y between steps with x = +1 V and x = −1 V under the same feedback sign, averaged over both signs, so the offset drops out. a and b are the mean of x − y/g over the steps with Q = a and Q = b, offsets included. t lies halfway between the staircase levels on either side of each flip, averaged over the rising and the falling flip, so it is resolved to 0.15 mV. The check value p_decay comes from three steps with x = +1 V and Q = a that hold u at +0.5, −0.5 and +0.5 V, each after a step with Q = b, fitted as Δu = (p − 1)·u + k·(output common mode) + c. Where 1 − p_decay is 1e-4 or more, p_decay is the model's p. Below that the model takes p from the gain formula, and the bench fails when (1 − p)/(1 − p_decay) lies outside 1/3 to 3 and the two are more than 1e-4 apart. A staircase run that stops with a timestep error is repeated once with a 1 ns maximum step.

The model bench gave these figures (schematic blocks, `signoff sim signoff/spot_sigma.toml model --corner CORNER`):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - p
     - p_decay
     - g
     - t (mV)
     - a (V)
     - b (V)
   * - typical, 27 °C
     - 0.9999910
     - 0.9999950
     - 0.25096
     - 0.00
     - 1.00119
     - −1.00120
   * - slow_cold, −40 °C
     - 0.9999900
     - 0.9999933
     - 0.25087
     - 0.00
     - 1.00110
     - −1.00121
   * - fast_hot, 125 °C
     - 0.9999902
     - 0.9999929
     - 0.25108
     - 0.00
     - 1.00112
     - −1.00112

The runs took 75, 94 and 69 s of CPU time. A lies between 88.0 and 88.9 dB, Cs/Ci is 0.251 and Cp about 150 fF at every corner. At typical and −40 °C through ``extract()``, every deck read back −40 °C and the generator gave 1.59 µA against 2.05 µA at 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - A conversion law built from NF(T) and the rsil and rppd temperature coefficients alone read the typical transistor ΔVBE 0.22 K low at −40 °C and 0.62 K high at 125 °C after the 27 °C scale (dvbe bench, extracted core).
     - The curvature network was tuned against the whole excess of the kit's npn13G2 over (kT/q)·ln 8, which also holds the reverse Early effect of the diode-connected pair (about 0.5 % of ΔVBE, growing with T) and 7·I·RE (about 0.4 %).
     - The law in spotsigma/law.py carries both terms from the kit's VER, PE, ME, RE and XRE. It reads the same ΔVBE within 0.03 K, and its value at 27 °C, 53.78 mV, is the transistor figure.
   * - The model started every conversion from 0 V whatever initial state it was given.
     - Its reset is asynchronous, and a bench that holds rst_n low from time zero gives it no falling edge, so the state was never loaded.
     - The conversion bench pulses rst_n low after time zero, and a test checks that the initial state sets the first bit.

   * - 1 − p from the gain formula exceeded 1 − p from the decay by 1.4 to 1.8 at the three corners, and fell below it (0.73) at typical and −40 °C.
     - The phase-2 part of the step follows the formula (−9.5 µV per volt of u at typical, against −9.0 from the formula), but the charge injected when the summing switches open moves u by about −238 µV a cycle, and that part changes by +3.6 µV per volt of u (a long run at typical and at −40 °C, schematic blocks, settled common mode).
     - None in the circuit, since a leak near 1e-5 moves a 192-bit mean by far less than one count. The model keeps p from the gain formula, and the check allows a factor of 3, or 1e-4 apart: at 125 °C in the temperature bench (typical) the decay read 5.5e-5 against 1.7e-5 from the formula, which at a reading of 0.07 FS moves the temperature by about 0.1 K. At slow_cold in a clean-clone run, one temperature's decay read a slight growth (p_decay = 1.0000013), within the run's resolution of a few 1e-6, and the extraction refused it; leaks within 1e-4 of the formula are now accepted whatever their sign.
   * - Decay figures taken in the first 17 cycles read 1 − p between 2e-6 and 4e-6.
     - After enable the output common mode rises from about 1.2 V to 1.71 V with a ratio of about 0.74 a cycle through the switched-capacitor loop, and the hold step follows it by about 0.14 mV per volt.
     - The fit takes the output common mode of each hold step as a term of its own. It read 1.27e-5 at typical and −40 °C against 1.36e-5 from holds after 25 settling cycles.
   * - A hold step after a step with Q = b carried 2 to 6 µV more than one after Q = a.
     - The right plates settle through their resistor (then 150 kΩ) to a few microvolts in phase 1, and after Q = b the left plates jump by 1 V at x = +1 V.
     - Every hold of the decay fit follows a step with Q = b.
   * - The cycles run stopped with "timestep too small" at the header's option set (reltol 1e-4) at 45 µs, and with the whole-circuit option set at 31 to 35 µs in 35-cycle runs at typical and −40 °C (node avdd).
     - The NaN solution at a clock edge described under whole-circuit simulation.
     - The whole-circuit option set with a 20 ns maximum step, which ran through at every corner in the 17-cycle run. A run that stops with a timestep error is repeated once with the 1 ns maximum step of the power-up bench, which ran the 35-cycle case through and takes about 125 s for the 17 cycles.
   * - The threshold run on the whole-circuit option set took 7 minutes for 41 cycles, and with clock_gen and level_up driving cmp it had not finished after 12 CPU-minutes.
     - Not found.
     - The comparator alone with a bench clock through 1 kΩ and the header's option set, 6 s.
   * - The planted fault with the OTA's pMOS cascodes on vss gave no temperature_error, because the extraction stopped on the degraded block instead of measuring it. Its gain run stopped with a timestep error at −40 °C, the first temperature of the temperature bench. A comparator offset beyond the ±3 mV staircase, below the comparator's 4.4 mV offset σ, gave "0 flips", and a leak that the OTA gain does not cause ended as a decay-check error.
     - Every run assumed a healthy block. The staircase was centred on zero, the gain had no way round a run that stopped, and p came from the gain formula alone, so a decay far from it could only stop the bench.
     - A coarse staircase (threshold_coarse) places the fine one, which costs 40 comparator cycles more (81 against 41), and a staircase run that stops is repeated with a 1 ns step. Where the gain run stops, a sweep of operating points from the held levels gives the gain. For the OTA with its cascodes on vss at −40 °C (typical, held levels of its own cycles run) the sweep read 273 where the small-signal run stopped, and for the unchanged OTA both read 27,869 at 27 °C. p is the decay wherever 1 − p_decay reaches 1e-4. With these changes the model bench at the three corners gave the same p, p_decay, g, t, a, b, OTA gain and Cp as before in every printed digit, in 53 s of CPU time at typical against 46 s (schematic blocks). The planted fault is now the one in the README, which the model bench reads as p_decay = 0.953 with p_gain = 0.99999 at each corner.
   * - The temperature bench refused its sampling run at typical and 27 °C once the right-plate resistors had moved to the plate side: the summing nodes drifted −3.8 mV over the four sampled cycles.
     - The sampling deck starts the summing nodes at the plates' charge balance plus fitted constants for the charge of the switches, and the constants had been fitted to the earlier placement, which moved the settled level by up to 12 mV.
     - Refitted from 40-cycle runs of the deck at typical (−40, 27 and 125 °C at 3.3 V, 27 °C at 3.0 and 3.6 V): the settled level is the charge balance plus 24.4 mV/V · vdd − 0.224 mV/K · T − 58.5 mV, within 0.6 mV of those runs, 3.1 mV at ss, 3.0 V, −40 °C and 0.1 mV at ff, 3.6 V, 125 °C. The bench still refuses a drift above 3 mV.
   * - The sampling run stopped with "timestep too small" at its operating point at slow_cold and 125 °C, and at 70 °C with the deck's own option line, with reltol 1e-4 and with gmin 1e-12 alike; at typical and −40 °C only the third of these ran. With the resistors at 290 µm the first operating point at slow_cold and 125 °C had converged and the second had not, at 200 µm both converged. With two more option lines, one mismatch sample of ``make temperature_mismatch`` still stopped at 125 °C with all five.
     - The NaN solution of the kit's PSP103 (whole-circuit simulation): a Newton path that leaves the physical range is not pulled back, and which path does changes with any detail of the netlist. Every message named the generator's first npn13G2 (xptat.xq1_0). Nodesets from the settled generator, nodesets on the mux output and the plates, no nodesets and no .ic all stopped the same way at 70 °C, and so did the deck with the started devices taken out.
     - The generator in the sampling deck is disabled, kept in its place so that a mismatch sample draws the same devices as in the dvbe bench, and sources give the core and the integrator the generator's settled vbp, vbc and output currents, which the dvbe run of the same corner, temperature and sample prints. That sample then ran at 125 °C, and of four cases that had stopped only slow_cold at 70 °C still needed a second option line. A run that stops is repeated with reltol 1e-4, gmin 1e-12, rshunt 1e11 and gmin 1e-9 in turn; the bench prints how many runs stopped (sampled_retries) and fails when every line stops. The DC ΔVBE at the operating point is still checked against the dvbe bench within 0.1 %.
   * - At fast_hot and −40 °C the parameter extraction stopped in both OTA gain runs: the small-signal run's operating point and then the sweep's stopped with "timestep too small" at nodes ib and sump (tempsense at fast_hot, once the OTA's cascode bias device was 1/3 µm).
     - The same NaN solution. The same sweep deck ran through with reltol 1e-3 in place of the header's 1e-4, and with the earlier 1/8 µm device.
     - The gain sweep is repeated with an added option line, reltol 1e-3 and then gmin 1e-12, where its operating point stops (tests/test_extract.py).
   * - In the runs of ``make temperature_mismatch`` one or two of the 20 samples gave no figure: the small-signal gain run stopped at node ib (sample 8 at −40 °C, sample 14 at 0 °C), and the gain sweep was refused as "not linear over its span".
     - The sweep moves the OTA's held output difference over ±20 mV, and at about 86 dB the input difference moves by about 1 µV, 0.104 µV a step. The held point opens each half of the sweep and is solved from scratch, and ngspice ends that search once a Newton step moves no node by more than reltol times its level, about 0.2 mV at reltol 1e-4. In sample 14 at 0 °C the held point's input lay about 0.06 µV off the line of the later points, which each start from their neighbour and lie on one line within 1e-4 of the span, so the fit of output on input was refused with every option line. The same deck with reltol 1e-6 and vntol 1e-11 put the held point on the line, and both halves read 85.66 dB.
     - The fit leaves out the held point and takes the 20 later points (model/extract.py, tests/test_extract.py with the figures of that sample typed in). On the traces of that sample the gain reads 85.66 dB; on the fast_hot, −40 °C sweep of the clean-clone run of 9454ff8 it reads 85.19 dB. ``make temperature_mismatch`` on 33c22d0 then gave figures for all 20 samples (README). A tighter reltol in the sweep deck does not serve alone: that fast_hot sweep, whose operating point only reltol 1e-3 ran through, stopped with reltol 1e-6 and vntol 1e-11 as well.
   * - On ramps that start at another sub-step phase against the clock, the trim's v0 missed \|r/(2fs)\|: 1.18 times for the reference model through the RTL engine, and up to 2.5 times for other parameters in a model sweep (doc/attempts/trim_v0.rst).
     - v0 = (v1 + v2)/2 from the first return of the count lies on a one-step grid, because v2 − v1 is odd, and the bits near v1 and v2 do not change for a fraction of a step, so the rising and falling rounding errors do not cancel. The trend of one ramp pair still rounds with the limit cycles for some offsets (up to 1.28).
     - The engine sums the count over two 64-cycle halves after v1 and two that straddle v2, the trim takes v0 where the trend at the end returns to the level before v1, and the tester runs a second ramp pair half a step on. trim_reference_v0 is the worst over ten phases and three starting states, 0.571 through the RTL engine (signoff sim of trim_reference at typical, model).
