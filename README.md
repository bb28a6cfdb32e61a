# spot-sigma

spot-sigma is a temperature and process monitor for the built-in self-test of a mixed-signal SoC in IHP SG13G2. Two equal npn13G2 are biased at a 1:8 current ratio, and their ΔVBE, the test input or one of two diode-connected sg13_lv process monitors is converted by a 1-bit first-order switched-capacitor delta-sigma modulator whose bitstream the SoC reads. In temperature mode the two npn13G2 exchange the 1 and the 8 units halfway through a conversion, so the difference of the two halves cancels the BJT saturation-current mismatch and the modulator offset together. Each half is decimated with a triangular window.

```
             +-----------+  vbp, vbc  +----------------------+
 avdd ------>| ptat_gen  |----------->| sense_core           |  vbe_a, vbe_b
             +-----------+            | 3x3 PMOS units       |-----------+
          ib_ota |  | ib_int          | 2 x npn13G2, swap    |  mon_n    |
                 v  v                 | lv nMOS, pMOS monitor|  mon_p    v
                                      +----------------------+     +-----------+
 tin_p/n ------------------------------------------------------->| input_mux |
                                                                   +-----------+
                                                                         | mux_p, mux_n
 vrefp/n --> +-------------------------------+   out_p/n  +--------------v-+
             | integrator (Cs, Ci cap_cmim,  |----------->| comparator      |--> bit (dvdd)
             | ota, SC CMFB)                 |<-----------| StrongARM, SR   |
             +-------------------------------+   q, qb    | level shift     |
 clk, en, sel, swap (dvdd) --> level_up --> clock_gen --> phases, once ptat_gen has started
 spot_sigma_ctrl (dvdd logic): sequencer (en, sel, swap, triangular decimation of each half)
                                and characterization engine (v1, v2, extreme, 011 run, trend sums)
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), written by `make datasheet` from the run named under Results.

## Results

The table is spec/table.md of one run of .ci/run on a clean clone of commit 1d539ea (25 December 2026, 8 cores, empty HOME, in a folder whose path holds capitals, alone on the machine), copied here as signoff wrote it. That run ended in SIGNOFF PASS for signoff/sense_core.toml and for signoff/spot_sigma.toml, and .ci/run exited 0. Its spec check held all 25 rows, and all four planted faults were caught: fault_circuit, fault_circuit_model (temperature_error +21.88 °C) and fault_logic in spot_sigma, the layout fault in sense_core. The clean-clone run of eec2b91 (26 December 2026, same machine, alone on it) wrote the same spec/table.md to the last digit and ended SIGNOFF PASS for signoff/sense_core.toml and signoff/spot_sigma.toml, and SIGNOFF OPEN for signoff/ota.toml and signoff/ptat_gen.toml, whose rows on the undrawn blocks stand on signoff/pending (Open items); its .ci/run exited 0. Between the two runs the changes are to tests, documents and comments, to the sign-off configurations, to the temperature bench's reruns (Simulation cost), and one helper that the monitor and mean192 benches share for their reruns (spotsigma/spice.py). signoff words every row of a models configuration as met on the schematic, but in this run every whole-circuit, ΔVBE and temperature bench simulated the sensing core as its extracted layout (C only), and the other blocks as schematics with estimated wire loads. The temperature rows are the model fed with the ΔVBE that Cs samples in a transistor run of that extracted core, with the model's parameters from block runs. The trim rows are the reference model through the RTL engine, as the worst over ten ramp phases and three starting states (Trim). The datasheet, doc/datasheet.rst, is generated from the same run.

Every figure of the table equals the one of the run of 9454ff8, whose circuits are the same; that run had no figure for the monitor code's σ, because mismatch sample 8 stopped with "timestep too small" 0.86 µs into the supply ramp. The monitor and mean192 benches now run a stopped deck again on a slightly other time grid (design notes, whole-circuit simulation): in this run sample 8 stopped once and ran through with a 19 ns maximum step, and no other whole-circuit run stopped. The monitor code's σ over the 8 samples is 0.00337 FS, so the slow and fast corners' codes lie |0.28309 − 0.21324| / (3 × 0.00337) = 6.9 times the 3σ apart. The whole of .ci/run took 8021 s: the tests 409 s, the spec check of spot_sigma 4596 s and its planted faults 2995 s, against 4785, 3929 and 597 s in the run of dcd9aca (Simulation cost).

The circuits changed against the run of dcd9aca: the generator has a started output that holds the phases until it has started, the right-plate resistors sit on the plate side and are about 75 kΩ, and the mux's gates are 1.5 times wider. The started devices sit at the end of the generator, and the kit draws each device's mismatch in netlist order from the sample's seed, so every fixed-seed sample gives other numbers to the devices after them: the ΔVBE 3σ moved from 0.374 to 0.408 % and the offset from −6.19/+5.04 to −6.39/+5.23 mV with other samples. The temperature error moved from −0.61 to +0.30 °C to −0.60 to +0.18 °C with the sampled ΔVBE.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean of 192 output bits against the input at -0.5, 0 and +0.5 of full scale, after the corner's model trim (transistors, extracted core) | at most 0.021 | 0.000429 | FS | fast_hot vin_fs=0.5 | 7e-06 | 0.000429 | met on the schematic |
| Model against transistors on the 192-bit mean at -0.5, 0 and +0.5 of full scale | at most 0.02 | 0 | FS | typical vin_fs=-0.5 | 0 | 0 | met on the schematic |
| Main function on transistors: raw mean of 192 bits against the input before any trim, within the trimmed limit plus the 15 mV offset allowance | at most 0.036 | 0 | FS | typical vin_fs=-0.5 | 0 | 0 | met on the schematic |
| Main function on transistors in temperature mode: chopped reading of 256 bits, swap driven by the logic, against the core's own dVBE, no trim | at most 0.021 | 0.000712 | FS | typical | 0.000712 | 0.000712 | met on the schematic |
| Power from both supplies in temperature mode at 1 MHz | at most 0.45 | 0.22355 | mW | typical | 0.22355 | 0.22355 | met on the schematic |
| Modulator input offset before trim, mean plus and minus 3 sigma of mismatch (schematic) | at least -15, at most 15 | -6.3877 | mV | typical, 3sigma of 20 samples | -6.3877 | 5.2344 | met on the schematic |
| Offset left after the ramp trim (model) | at most 0.3 | 0.00047 | mV | slow_cold | 0.00028 | 0.00047 | met on the schematic |
| dVBE against (kT/q) ln 8, averaged over both BJT assignments, -40 to 125 C | at least -1, at most 1 | 0.27118 | % | fast_hot temp=125 | -0.14626 | 0.27118 | met on the schematic |
| dVBE against (kT/q) ln 8, mean plus and minus 3 sigma of mismatch, -40 to 125 C | at least -1, at most 1 | 0.40761 | % | typical temp=125, 3sigma of 20 samples | -0.37464 | 0.40761 | met on the schematic |
| OTA DC gain in the integrating phase, with its switched-capacitor load | at least 66 | 83.986 | dB | slow_cold | 83.986 | 86.149 | met on the schematic |
| Differential loop phase margin in the integrating phase | at least 60 | 86.25 | deg | fast_hot | 86.25 | 87.538 | met on the schematic |
| Common-mode feedback loop phase margin in the integrating phase | at least 60 | 88.296 | deg | fast_hot | 88.296 | 89.844 | met on the schematic |
| PTAT generator start-up time after the supply ramp and after enable | at most 50 | 22.446 | us | fast_hot | 4.0131 | 22.446 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2, supply ramp, enable and every input | at most 1.2 | 0.826 | V | slow_cold | 0.63919 | 0.826 | met on the schematic |
| Highest voltage on any sg13_lv device node, supply ramp, disabled and every input | at most 1.32 | 0.6935 | V | slow_cold | 0.62288 | 0.6935 | met on the schematic |
| Temperature error after the 27 C trim, -40 to 125 C, chopped 16384-cycle conversions (model fed with transistor dVBE) | at least -2.5, at most 2.5 | -0.5958 | C | slow_cold | -0.5958 | 0.1821 | met on the schematic |
| Temperature error after the 27 C trim, stretch | at least -1, at most 1 | -0.5958 | C | slow_cold | -0.5958 | 0.1821 | met on the schematic (stretch) |
| nMOS monitor code (triangular-window reading of the transistor chain) at the slow corner, 27 C | no limit | 0.28309 | FS | slow_cold temp=27 | 0.28309 | 0.28309 | measured on the schematic (stretch) |
| nMOS monitor code (triangular-window reading of the transistor chain) at the fast corner, 27 C | no limit | 0.21324 | FS | fast_hot temp=27 | 0.21324 | 0.21324 | measured on the schematic (stretch) |
| nMOS monitor code, sigma of mismatch at 27 C | no limit | 0.0033681 | FS | typical, sigma of 8 samples | 0.0033681 | 0.0033681 | measured on the schematic (stretch) |
| Trim on the reference model (0.9, 0.99, 0.01, 1.01, -0.97): v0 error over \|r/(2fs)\| | at most 1 | 0.5708 |  | typical | 0.5708 | 0.5708 | met |
| Trim on the reference model: gain error | at most 1 | 0.0091 | % | typical | 0.0091 | 0.0091 | met |
| Trim on the reference model: leak error | at most 0.02 | 0.001407 |  | typical | 0.001407 | 0.001407 | met |
| Truncated or garbled captures that the trim accepted | at most 0 | 0 |  | typical | 0 | 0 | met |
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow corner, 5% derate | at least 0 | 792.64 | ns | typical | 792.64 | 792.64 | met |
| Worst hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1226 | ns | typical | 0.1226 | 0.1226 | met |
| Routing, DRC and antenna violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Sensing core area, reported | no limit | 33958 | um2 | the bounding box of sense_core | 33958 | 33958 | measured (stretch) |

The ΔVBE rows hold for the average of the two swap states, which temperature mode takes. A reading in one swap state alone keeps the saturation-current mismatch of the two npn13G2 and is not specified.

### What the whole-circuit rows resolve

function_corners holds the plain mean of 192 bits at −0.5, 0 and +0.5 of full scale against the input, before any trim. The plain mean moves in steps of 2/192 = 0.0104 FS, and at these three inputs the modulator settles into idle patterns of period 2 and 4 that divide 192, so an offset of a few millivolts or a gain error near 1 % can leave the figure at 0. The bench therefore also prints count_step_fs and triangular_error_fs, the triangular-window reading of the same 192 bits. In one mean192 run at typical with 5 mV added to tin_p (vin_fs = 0, schematic core, gear integration), the plain mean moved by one count to 0.0104 FS and the triangular reading to 0.0085 FS, against 0 for both without the added 5 mV. At +0.5 FS both read exactly 0.5.

function_typical checks the modulator and the sequencer in temperature mode, not the temperature. The sequencer swaps the two npn13G2 halfway through a 256-bit conversion, and the chopped triangular reading is compared with the core's own ΔVBE. That ΔVBE is read where Cs samples it, 470 ns into phase 1, two cycles before the clock edge that counts the resulting bit. The figure resolves about 1e-3 FS, the quantization of a 128-cycle triangular half. Temperature accuracy is the subject of temperature_error.

mean192_error and model_agreement come from the same 192-bit runs. Before the whole circuit runs, the bench (spotsigma/mean192.py) takes the corner's model parameters from block runs, drives the model's rising and falling trim ramps through the characterization engine and trims with spotsigma/trim.py, so that error_fs is the plain mean after y = x/m + v0. The model then starts from the integrator state that the transistors held in phase 1 before the first counted decision, and converts the same input over the same counted cycles. model_gap_fs is the difference of the two plain means, and model_agreement judges it. Beside it the bench prints model_triangular_gap_fs, the difference of the two triangular readings (each half of 96 bits weighted with the sequencer's window and the two halves averaged, as for triangular_fs), and bits_agreeing and bits_agreeing_fraction, the number and the fraction of the 192 counted bits that the model decided as the transistors did. Neither is judged by a limit. In the first check of this path (typical, +0.5 FS, nominal parameters) the model reproduced all 192 counted bits of the transistor run.

The plain gap moves in count steps of 0.0104 FS, so a model that is wrong by one count stays under the 0.02 FS limit. One bit moves the triangular gap by 1/2352 FS (4.3e-4 FS) at the ends of a half and by 48/2352 FS at its middle. The agreeing fraction resolves one bit in 192, and it falls far when the model's idle pattern gains or loses one count against the transistors', because the pattern then runs out of phase. The table below comes from the model alone (`PYTHONPATH=. python3 doc/model_gaps.py`, no transistor run). It runs the model with the model bench's parameters at typical, (p, g, t, a, b) = (0.9999910, 0.25096, 0, 1.00119, −1.00120), against the same model with one error, both from integrator state 0 over 192 successive cycles in two halves of 96. The offset adds 10 mV to the input. The gain error divides a and b by 1.02, which raises m (2/(a − b) for p near 1) by 2 %.

| Model error | Input (FS) | model_gap_fs | model_triangular_gap_fs | bits_agreeing_fraction |
|---|---|---|---|---|
| input offset +10 mV | −0.5 | 0.0104 | 0.0102 | 0.630 |
| input offset +10 mV | 0 | 0.0104 | 0.0013 | 0.526 |
| input offset +10 mV | +0.5 | 0.0104 | 0.0094 | 0.589 |
| gain m +2 % | −0.5 | 0.0104 | 0.0094 | 0.589 |
| gain m +2 % | 0 | 0 | 0 | 1.000 |
| gain m +2 % | +0.5 | 0.0104 | 0.0094 | 0.589 |

Only the agreeing fraction resolves a 10 mV offset or a 2 % gain error over 192 bits. The plain gap moves by one count and the triangular gap by 0.0013 to 0.0102 FS, both under 0.02 FS. A gain error leaves 0 FS unchanged in all three figures, so it is seen at ±0.5 FS only. From integrator states of +0.1, −0.2 and +0.37 V (`--state`) the same two errors gave a plain gap of at most 0.0104 FS, a triangular gap of at most 0.0174 FS and a fraction of 0.47 to 0.70. The script also runs p = 0.99, a doubled g and t = 50 mV from each of the four states. p = 0.99 brings the fraction to 0.57 to 0.76 at ±0.5 FS and leaves 0 FS unchanged. A doubled g and t = 50 mV move the fraction from some starting states and not from others, and from state 0 a doubled g leaves every bit unchanged, since with t = 0 the bits depend on u/g alone.

### Model, trim and temperature

The model (model/spot_sigma_model.sv) is the leaky integrator and threshold quantizer u(i) = p·u(i−1) + g·(x(i−1) − Q(u(i−1))), with x and u in volts at the modulator input and the integrator output. model/extract.py takes its parameters at a corner from short block runs through signoff's header and netlist: the bias point, 17 integrator cycles with the comparator (g, a, b and the decay of the state), two staircases on the comparator (t) and the OTA's DC gain with Cs, Ci and the summing-node capacitance. The coarse staircase rises through ±78 mV in 4 mV steps and the fine one rises and falls through ±3 mV in 0.3 mV steps about the coarse crossing, 81 comparator cycles in all, so an offset of several tens of millivolts is measured. Where the small-signal gain run stops, the gain is the slope of 20 swept operating points, each solved from its neighbour; the held point that opens each half of the sweep is solved from scratch to the solver's looser tolerance and is left out (design notes). p is the decay of the state wherever 1 − p reaches 1e-4, and otherwise the gain formula's value, which the decay then checks within a factor of 3. The model bench prints both values of p, which one the model takes (p_from_decay) and which run gave the gain (ota_gain_from_sweep) at every corner.

The temperature bench (spotsigma/tempsense.py) runs at each corner at −40, 0, 27, 70 and 125 °C. At each temperature the dvbe bench's deck gives the DC ΔVBE of the extracted core and the generator in both swap states, and benches/dvbe_sampled.sp gives the ΔVBE that the two Cs hold where the right plates open: core, mux, clock generator and integrator for four cycles, biased with the generator's settled outputs that the dvbe run prints (a running generator in that deck stopped its operating point at some corners), each swap state after a vrefp and after a vrefn phase 2, weighted by the share that the modulator gives each reference. The bench prints both (dvbe_dc_mv and dvbe_mv) and their difference (sampled_dc_pct), and the model converts the sampled value. A sampling run that stops at its operating point, which the kit's PSP103 does at some corners and temperatures and not at others, is repeated with other option lines. Where the summing nodes drift more than 3 mV over the four sampled cycles, because the deck's fitted start misses the level that they settle to (as it does for a faulty integrator), the run is taken again with its summing start moved to that level, which the four sampled levels give, since they settle by the same ratio each cycle; a second run moves it by the secant of drift against shift, and where that run drifts too, the deck runs 20 more cycles before the sampled ones. The bench prints how many runs stopped or drifted (sampled_retries). Block runs give the model's parameters at that temperature, and the model makes one chopped 16384-cycle conversion with a triangular window on each half. One ramp trim at 27 °C gives m, and the conversion law of spotsigma/law.py, the core's design equation with the kit's NF(T), the rsil and rppd temperature coefficients, the emitter resistance and the reverse Early effect, turns the reading into temperature with α from the 27 °C reading alone. Every reading is divided by the same m and α is taken from the 27 °C reading so divided, so m cancels in the error: a trim gain of 1.0 and one of 0.5 give the same figure (tests/test_tempsense.py), and the temperature rows do not exercise the trim, which the trim rows judge. The trim bench prints the offset left after the ramp trim against the model's exact offset (section 3.1 of Testing and Characterization of the One-Bit First-Order Delta-Sigma Modulator).

`make temperature_mismatch` runs the same bench outside CI on 20 fixed-seed mismatch samples at typical (about 10 CPU-minutes a sample), each with its own 27 °C scale, and prints the mean and the mean ± 3σ of the error at −40, 0, 70 and 125 °C; at 27 °C each sample's error is zero by construction. Its run of 33c22d0 (25 December 2026, the circuits of 9454ff8, extracted core, the other blocks as schematics, 7 runs side by side) gave figures for all 20 samples:

| Temperature | Mean | 3σ | Mean − 3σ | Mean + 3σ | Least and greatest sample |
|---|---|---|---|---|---|
| −40 °C | +0.190 °C | 0.205 °C | −0.015 °C | +0.395 °C | +0.072, +0.325 °C |
| 0 °C | +0.070 °C | 0.083 °C | −0.013 °C | +0.153 °C | +0.015, +0.118 °C |
| 70 °C | −0.042 °C | 0.129 °C | −0.171 °C | +0.087 °C | −0.121, +0.029 °C |
| 125 °C | −0.094 °C | 0.478 °C | −0.572 °C | +0.384 °C | −0.371, +0.187 °C |

The worst of mean ± 3σ is −0.57 °C, at 125 °C. The run that gave 19 samples before (9454ff8 with the sweep fallbacks of 7d6aae3) lost sample 14 to the OTA gain sweep at 0 °C, which the fit now takes without its held point (design notes, model, trim and temperature).
### Trim

The tester drives two ramp pairs through the test input, each a rising ramp from −0.9 to +0.9 of full scale over 2^17 cycles and the falling ramp after it, and starts the second pair half a ramp step (6.87 µV) on from the first. The engine runs once per pair. Besides v1, v2, the extreme and the longest 011 run of each pass, it sums the count over two 64-cycle halves after v1 and over two that open where the returning count is back at 53, about 65 cycles before v2, and keeps the first and last cycle at the extreme. spotsigma/trim.py takes each pass's v0 where the line through the two end sums returns to the level that the start sums give for the cycle before v1, so v0 has no one-step grid, and averages the four passes. m comes from the extremes and p from the 011 ranges (equation 12, the root above 0.5), as in sections 3.2 and 3.3 of Testing and Characterization of the One-Bit First-Order Delta-Sigma Modulator, and y = x/m + v0.

The trim refuses a capture, and names the check, when an engine line is missing, cut, duplicated or garbled, when the engine did not finish or flagged a pass, and when a pass fails any of these:

| Check | Limit |
|---|---|
| the count returned after 64 counts, over an odd number of bits, and v1 < v2 inside the ramp | exact |
| the extreme is 64 counts or more in the ramp's direction and no more than half the bits | exact |
| a 011 run of at least 24 bits | 24 bits |
| the extreme's plateau is centred on the midpoint of v1 and v2 | 100 cycles |
| the end window opens before v2, closes after it and inside the ramp | exact |
| the trend's return lies beside v2 | 4 cycles |
| the second pair starts half a step on | 0.1 step |
| both pairs give each pass's v0 | 2 steps |
| rising and falling gains agree | 1 % |
| rising and falling v0 lie within twice the lag p/(1 − p), with p clipped at the floor below, plus 8 steps | at most 160 steps |

trim_reference runs both pairs of the reference model at ten ramp phases (0 to 0.9 of a step) and three integrator starting states (0, +0.3 and −0.4 V) through the RTL engine in Icarus, and its rows take the worst of the 30 trims. It also tries 46 bad captures: 26 edits of the RTL capture, and five garbles of the bitstream (0.1 % of the bits flipped, a 10-bit slip, the passes swapped, a stream cut in the falling pass, a falling v2 late by 100 steps) on each of four parameter sets, which go through the engine's reference counts (spotsigma/engine.py). tests/test_engine.py holds the RTL engine to those counts in a cocotb run under Icarus on the 30 ramps, four bitstream garbles and five short streams that reach the ends of its sequence (eight cocotb simulations of about 40 s each, which `make test` runs side by side, one on each core, with pytest-xdist).

The leak flag p_flagged is set when p reads below 1 − 3.5·sqrt(step), 0.98703 on these ramps. It stands for p = 0.99, whose leak costs up to 2.17 °C (at 125 °C) of the ±2.5 °C temperature budget, and in that sweep it was never set for p of 0.9998 and above. The ramp's slope, not the leak, ends the 011 run of a modulator with little leak, so p between 0.993 and 0.995 (0.54 to 0.56 °C) may read on either side, and p above 0.995 is not resolved. These figures come from the model: the readings from a sweep of 10 phases and 3 states on three sets of (g, t, a, b) through the engine's reference counts, the temperature cost from doc/leak_budget.py, the model (p, 1, 0, 1, −1) converting the typical ΔVBE of the ded1646 run:

| p | 0.99999 | 0.999 | 0.998 | 0.997 | 0.995 | 0.993 | 0.99 |
|---|---|---|---|---|---|---|---|
| worst temperature error, −40 to 125 °C | +0.03 | −0.04 | −0.15 | +0.20 | +0.54 | +0.56 | +2.17 |

### Logic

spot_sigma_ctrl holds the sequencer and the characterization engine on one bit input. The engine counts from v1 (start_offset cycles into each ramp), takes v2 where the count returns to zero after reaching 64 in the ramp's direction, keeps the extreme, sums the count over the four trend windows, and finds the longest run in which a six-bit running sum stays at +2. The processor reads the results through read_address.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | clock, asynchronous reset, active low |
| bit_in | in | 1 | modulator bit |
| start, mode, half_length, settle_length | in | 1, 2, 14, 8 | sequencer start, mode (sel), half length and settle cycles |
| char_start | in | 1 | starts the engine on the rising and then the falling ramp |
| ramp_length, start_offset | in | 20, 20 | cycles of each ramp (131072) and the place of v1 in each (7282, −0.8 V) |
| read_address | in | 5 | result word (table below), read_data follows one clock later |
| en, sel, swap | out | 1, 2, 1 | to the macro; held at en high, sel 0 and swap low while the engine runs |
| busy, done | out | 1 | sequencer status |
| char_busy, char_done, char_failed | out | 1 | engine status; char_failed when a count has not returned to zero, or its end window has not closed, by the end of its ramp |
| read_data | out | 32 | the result word at read_address |

| read_address | read_data |
|---|---|
| 0 to 3 | first_sum, second_sum, first_count, second_count |
| 4 to 8 | rising ramp: v1, v2, first and last 011 cycle, extreme |
| 9 to 13 | falling ramp: the same |
| 14 to 20 | rising ramp: extreme_first and extreme_last (first and last cycle at the extreme), start_low, start_high, end_open, end_low, end_high |
| 21 to 27 | falling ramp: the same |
| 28 to 31 | 0 |

Cycles are counted from the first bit after char_start, so those of the falling ramp begin at ramp_length. start_low and start_high are the sums of the count over the 64 cycles from v1 and the 64 after, end_open is the cycle at which the returning count is back at 53 after having been 117 deep, and end_low and end_high are the sums over the 64 cycles from end_open and the 64 after. The count goes on past v2 until the end window closes, about 60 cycles later. The sums, the counts and the extremes are signed and read sign-extended to 32 bits.

The flow (doc/flow.rst) takes spot_sigma_ctrl through the stock OpenROAD flow on sg13g2_stdcell at the slow and fast corners with a 5 % derate. In its run on the engine of commit 58d6d45 and the 28 result words above, synthesis gave 5,818 cells and 0.084 mm² of cell area, above the plan's 0.02 mm², and the routed block takes a 427 by 427 µm die. Its 804 flip-flops hold 47 % of the cell area, 480 of them for the engine's 24 results of 20 bits. The worst setup slack is 792.64 ns at the slow corner and the worst hold slack 0.123 ns at the fast corner, with no timing, routing, antenna or DRC violation.

### Block benches

Each block has a bench of its own in benches/. ota, startup and dvbe run in CI at the three corners, as rows of signoff/spot_sigma.toml. level_up, clock_gen, comparator and input_mux run outside CI at the three corners (`make blocks`), and every block's shortest bench runs once at the four crossings of the specification's ranges (`make crossings`, benches/crossings.toml): ss at −40 °C and 3.0 V with wcs passives (ss_cold), ff at 125 °C and 3.0 V with bcs passives (ff_hot_3v0), ff at 125 °C and 3.6 V with wcs passives (ff_hot_wcs), and ss at −40 °C and 3.0 V with bcs passives (ss_cold_bcs). The table gives the worst of each bench's design targets over the four crossings, from the `make crossings` run of the circuits of commit 937bf70 (schematic blocks, extracted core, estimated wire loads); the full table is in doc/design_notes.rst (Corner crossings). Every target holds at every crossing.

| Block (bench) | Target | Worst over the crossings | Where |
|---|---|---|---|
| OTA (ota) | gain at least 66 dB, phase margins at least 60°, unity gain at least 10 MHz | 83.99 dB, 86.15°, 88.30° (common mode), 18.94 MHz | ss_cold, ff_hot_3v0, ff_hot_3v0, ss_cold |
| comparator (comparator) | decision within 10 ns | 3.125 ns | ss_cold |
| input mux (input_mux) | settled in 480 ns, on-resistance at most 2.7 kΩ, stray gate drive at most 0.3 V, sensing inputs at most 1.32 V | 65.69 ns, 2.341 kΩ, 0.069 V, 0.925 V | ff_hot_3v0, ff_hot_3v0, ff_hot_wcs, ff_hot_wcs |
| level shifter (level_up) | duty error at most 10 ns, output at most 0.1 V with dvdd off | 1.145 ns, 0.44 µV | ff_hot_3v0, ff_hot_wcs |
| clock generator (clock_gen) | non-overlap at least 10 ns, early phases 3 to 8 ns ahead, phases at least 480 ns | 11.87 ns, 4.53 to 6.60 ns, 481.9 ns | ss_cold_bcs, both, ff_hot_3v0 |
| integrator (model) | p at least 0.9998, g within 1 % of 0.25, references within 1 % of ±1 V, OTA gain at least 66 dB | p 0.99999, g 0.2509 to 0.2511, ±1.001 V, 81.1 dB | every crossing, ff_hot_3v0 |
| PTAT generator (startup) | start-up within 50 µs, monitors at most 1.32 V | 27.51 µs, 0.543 V | ff_hot_3v0, ss_cold_bcs |
| sensing core (dvbe) | ΔVBE within ±1 % of (kT/q) ln 8 | +0.398 % and −0.383 % | ss_cold_bcs, ff_hot_wcs |

The comparator offset has a σ of 4.4 mV over 20 mismatch samples at typical. A first-order modulator moves only its integrator state by it.

## Sensing core layout

![sensing core layout](doc/sense_core_layout.png)

The sensing core is drawn by layout/sense_core.tcl from the kit's Magic device generators, with the kit's npn13G2 cell read from sg13g2_pr.gds (`make layout`, about 2 s). The 3-by-3 unit array and its cascodes sit in the middle of a 5-by-5 grid with the 1-unit at the centre and a ring of dummies tied to avdd, and every unit has the same stubs to its wiring tracks. The ring is eight long devices, one for each outer row and one for each end of the inner rows, whose edges lie where dummy pairs would have theirs, because each device with every terminal on avdd still costs its evaluation in every time step of a whole-circuit run (the 32 devices of 16 dummy pairs cost about 8 % of a cycle). The rsil legs of the two sides are interdigitated and the rppd legs placed side by side, with the two npn13G2 beside each other. signoff/sense_core.toml checks it with the kit's KLayout DRC deck (zero errors), netgen LVS (match) and C-only extraction, and runs the ΔVBE row on the extracted block at every corner. LVS cannot see the placement: a 1-unit moved to a corner of the array still matches, so the common centroid is held by the script alone. The picture is drawn by layout/plot.py (`make plot`).

The figures below come from the sense_core configuration in the clean-clone run named under Results, on the extracted layout (the schematic column from `signoff sim signoff/sense_core.toml dvbe --schematic` at each corner and temperature). The unit operating point is that of a replica of one array unit that the bench biases from vbp and the generator's unit drain.

| Item | typical | slow_cold | fast_hot |
|---|---|---|---|
| ΔVBE error at −40, 27, 125 °C, extracted (%) | 0.0001, −0.0007, 0.032 | −0.079, −0.119, −0.147 | 0.108, 0.159, 0.271 |
| ΔVBE error at −40, 27, 125 °C, schematic (%) | −0.004, −0.005, 0.027 | −0.083, −0.124, −0.153 | 0.104, 0.155, 0.266 |
| unit gm/Id at −40 °C (1/V) | 4.50 | 4.64 | 4.34 |
| unit Vgs − Vth at −40 °C (mV) | 412 | 398 | 429 |

The drawn core covers 33,958 µm² and adds 872 fF of wiring capacitance, 337 fF of it on vbp. The long units run at a Vgs − Vth of about 0.4 V at −40 °C, which keeps the 1:8 ratio's mismatch at 150 µm² a unit within the ΔVBE budget.

## Tools

The project needs these tools on the machine, where the `chip` image has them: `signoff` (the sign-off command of this workplace), ngspice 45 with the XSPICE d_cosim model and ngspice's ivlng.so, Icarus Verilog 13, Magic, netgen, KLayout with its Python module (`PYTHON_EXE`), Yosys with its built-in read_slang, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. Python packages are listed in requirements.txt and installed by make. `signoff` judges every row of the specification. Only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failure on signoff/pending.

## Use

    make signoff    # builds the logic and the core layout, and runs signoff on every configuration in signoff/
    make test       # installs the Python packages and runs the tests

.ci/run runs both and prints signoff/pending. `make flow` runs the logic through the OpenROAD flow alone, and `make datasheet RUN='…'` writes doc/datasheet.rst and its curves from the spec/ folder of a signoff run. Outside CI, `make layout` and `make plot` draw the core and its picture, `make blocks` runs the block benches, `make crossings` each block's shortest bench at the four corner crossings with their table, `make temperature_mismatch` the temperature error over 20 mismatch samples at typical (about 10 CPU-minutes a sample, `JOBS` side by side), `make select_change` the settling after a select change (slow_cold, about 50 minutes), and `make powerup` the whole-macro power-up cases at three corners.

## Sources

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ptat_gen, sense_core, input_mux, ota, integrator, comparator, level_up, clock_gen, and the analog top spot_sigma |
| layout/ | Magic script of the sensing core, its EXTBlock step and the plot of its picture |
| rtl/ | logic top spot_sigma_ctrl: the sequencer spot_sigma_seq (en, sel, swap at half of a conversion, triangular-window and plain decimation of each half) and the characterization engine spot_sigma_char |
| model/ | real-number model of the modulator, its Icarus benches for DC conversions and the trim ramps, and the extraction of its parameters from block runs |
| flow/ | OpenROAD flow of the logic on sg13g2_stdcell (doc/flow.rst) |
| benches/ | ngspice decks, the d_cosim harness of the sequencer and its Icarus wrapper |
| spotsigma/ | decimation, trim, conversion law, the command benches (mean192, tempsense, trim), the post-processing of the whole-circuit decks, the flow report reader and the datasheet generator |
| signoff/ | sign-off configurations of the macro (kind models), of the drawn core, and of the OTA and the PTAT generator on their own (kind analog; these two are not drawn yet, so their rows run on the schematic and stand open), the locked limits and the pending list |
| tests/ | pytest tests of every measurement, with their cases, the cocotb test of the engine (engine_cocotb.py, run by test_engine.py), and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, design review, design notes, the logic flow and the recorded attempts |

## Ports of the macro

| Port | Level | Direction | Function |
|---|---|---|---|
| avdd | 3.0 to 3.6 V | supply | every analog block, sg13_hv devices |
| dvdd | 1.08 to 1.32 V | supply | input inverters of the level shifters and the bit output |
| vss | 0 V | supply | |
| tin_p, tin_n | 0.2 to 1.3 V each | in | test input for the tester ramps |
| vrefp, vrefn | 1.25 V, 0.25 V | in | reference, full scale ±1.0 V differential |
| clk | dvdd | in | 1 MHz modulator clock, phase 1 while high |
| en | dvdd | in | low puts every block at zero current and stops the phases |
| sel1, sel0 | dvdd | in | 0 test input, 1 ΔVBE, 2 nMOS monitor, 3 pMOS monitor |
| swap | dvdd | in | high gives npn13G2 B the 8 units |
| bit | dvdd | out | decision on the integrator state, stable from the falling edge of clk until after the next rising edge |

## Simulation cost

Wall time of each run in the clean-clone run named under Results (1d539ea), from its first file to its last, with up to eight runs side by side on 8 cores and nothing else on the machine (read from the run folders' file times). Each ngspice run uses one thread, so the time is close to its CPU time; the flow uses two. The whole of .ci/run took 8021 s (134 minutes), of which the tests took 7 minutes (the cocotb run of the engine most of it), the spec check of spot_sigma 4596 s (77 minutes) and its planted faults 2995 s (50 minutes). The command benches (mean192, monitor, tempsense, trim, trim_reference) include their block runs and model runs; a stopped whole-circuit deck's rerun is in its bench's time (one, monitor sample 8, which stopped at 0.86 µs). The last column is the whole-circuit transistor run alone (its deck to its log) over its length in 1 µs clock cycles (mean192 237, function 301, monitor 109, stress 119), from the least to the greatest over the bench's runs.

| Bench | Runs | Longest run (min) | Sum (min) | CPU s a cycle |
|---|---|---|---|---|
| mean192 | 9 | 33.8 | 284.7 | 7.0 to 8.2 |
| monitor | 10 | 14.2 | 136.2 | 7.2 to 7.8 |
| function | 1 | 37.4 | 37.4 | 7.4 |
| stress | 3 | 11.6 | 34.4 | 5.7 to 5.9 |
| tempsense | 3 | 10.6 | 29.3 | |
| offset | 20 | 1.6 | 26.2 | |
| flow | 1 | 12.7 | 12.7 | |
| trim | 3 | 1.4 | 4.0 | |
| dvbe | 69 | 0.1 | 3.6 | |
| trim_reference | 1 | 1.3 | 1.3 | |
| logic | 1 | 1.2 | 1.2 | |
| startup | 3 | 0.2 | 0.5 | |
| ota | 3 | 0.1 | 0.2 | |
| logic_reset | 1 | 0.0 | 0.0 | |

The runs add up to 572 minutes, against 481 in the run of dcd9aca: the temperature bench grew from 18.8 to 29.3 minutes with the sampling decks that give the sampled ΔVBE, and the other benches, whose decks are the same but for the circuit changes named under Results, took from 5 % less to 22 % more (trim −5 %, stress −1 %, function +11 %, mean192 +19 %, offset +19 %, monitor +22 %). This machine's times vary by about 20 % from run to run (below), so these runs alone do not show whether the circuits cost more. Side by side on the otherwise idle machine, the function deck cut to 40 µs at typical (extracted core, each run through `signoff sim` from a worktree of its commit) took 255 s of wall time with the circuits of dcd9aca and 235 s with those of 1d539ea, so the circuit changes did not make a cycle dearer. The planted faults took 2995 s against 597 s: under fault_circuit_model every sampling run drifts, so each temperature runs the sampling deck again with 20 more cycles, and the bench takes 20 to 30 minutes a corner, of which signoff ran two corners side by side and the third after the first ended.

The whole of .ci/run has 7200 s in this project's CI, and the run of 04a788a, from the same decks, did not end within it there; on this machine its clean clone took 7941 s (spec check 4822 s, faults 2776 s). Three changes, none of them to a circuit, a deck's figures or a row, took the clean-clone run of eec2b91 to 6033 s (101 minutes): the spec check took 4543 s with the same runs, the planted faults 1353 s and the tests 101 s, and every figure of the table is the same. fault_circuit moved to signoff/ota.toml (Planted faults), so the temperature bench under fault_circuit_model has four cores and runs its three corners side by side (1126, 1268 and 1351 s). Where a sampling run drifts and is run again with 20 more cycles, the longer run begins with the option set that ended the shorter one, since both have the same start and the same first cycles: in the run of 04a788a the longer runs at fast_hot, 70 °C, had first stopped twice with the option sets that had stopped the shorter run, for about 330 s (spotsigma/tempsense.py). The cocotb run of the engine is eight simulations, which `make test` runs side by side with the other tests on every core (pytest-xdist), 101 s against 315 s.

The run of c6a7892, from the same decks, did not end within the 7200 s in CI either, where it stopped in the planted faults; its clean clone here had taken 5791 s (spec check 4346 s, faults 1325 s). Under fault_circuit_model every sampling run drifts, and the temperature bench now takes such a run again with its summing start moved to the level that its four sampled summing levels settle to, in place of a run with 20 more cycles (Model, trim and temperature). In the clean-clone run of 49bf7fd the planted faults took 760 s (the bench under fault_circuit_model 626, 758 and 720 s at its three corners, against 1126, 1268 and 1351 s), the same table to the last digit, and the whole of .ci/run 5645 s (94 minutes); its spec check took 4738 s against 4346 s for the same decks, and its runs summed to 599 CPU-minutes against 548, this machine's spread from run to run.

In the run of dcd9aca the runs added up to 481 minutes, so on 8 cores the spec check could not end before 60 minutes; it is bound by the CPU time of the whole-circuit runs, not by their order. The specification aims at 30 minutes for CI, with no single run over 20 minutes: that needs a whole-macro cycle at about half of its 5.7 to 6.7 s of CPU time, and it is not met (signoff/pending). Over the clean-clone runs of the same whole-circuit decks the spec check took 58 minutes (ded1646, 442 minutes of runs, 4.5 to 6.4 s a cycle), 65 (dcd9aca), 69 (e7a0744) and 83 (2acb1a0, 636 minutes of runs, 8.3 to 10.1 s a cycle), and their figures were the same to the last digit, so the decks did the same work; the cause of that spread on this machine was not found. The run of 7a9367f took 4684 s. Two changes stand between it and the later runs: the dummy ring of the drawn core is 8 long devices in place of 32 (a 40 µs function run at typical, 266 s against 246 s of CPU time), and the offset bench takes a 5 ns maximum step in place of 1 ns (43.8 minutes summed over its 20 runs in the run of 7a9367f, 21.2 in that of ded1646). ngspice's default trtol of 7 in place of the 1 it takes under XSPICE, trtol 2 to 4, and trapezoidal integration all stopped runs at clock edges; trtol 7 held only with chgtol = 1e-15 and breakpoints through the supply ramp, which took back nearly all it saved (doc/attempts/ci_time.rst, and the design notes for the cause).

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must fail its row.

| Fault | Slip | Row |
|---|---|---|
| fault_circuit | the OTA's nMOS cascodes take their gates from the sink bias ib (signoff/ota.toml) | ota_gain |
| fault_circuit_model | in phase 2 the gate plates of the two switched CMFB capacitors go to the summing nodes in place of cmfb, so each capacitor takes a part of the integrator's state every cycle while the OTA alone keeps its gain. The model bench takes p from the decay, 0.953 at each corner against 0.99999 from the gain formula, and temperature_error reads +21.9 °C at typical (`signoff sim` of model and tempsense in a patched copy) | temperature_error |
| fault_layout | the Magic script picks the 1-unit by its column, so three units drive the 1-unit leg (signoff/sense_core.toml) | lvs |
| fault_logic | the engine takes the first return of the count to zero as v2, without the 64-count arming | logic_bench |

fault_circuit_model is a slip that the OTA's own benches cannot see, since the OTA alone keeps its gain. The model bench measures its leak from the decay of the integrator state, and only p moves the temperature reading after chopping and the 27 °C scale: a leak of 1.3e-3 moves it by 0.05 °C, p = 0.99 by 2.2 °C at 125 °C (doc/leak_budget.py), and this slip by about 22 °C.

fault_circuit is planted in signoff/ota.toml, the configuration of the OTA on its own, where the OTA bench read 48.37 dB at slow_cold under it in the clean-clone run of eec2b91 (ota_gain/schematic, against at least 66 dB); signoff/spot_sigma.toml holds the same row on the same bench. signoff gives each fault of a configuration an equal share of the cores for the whole of its run. With three faults in signoff/spot_sigma.toml the temperature bench under fault_circuit_model had two of the 8 cores and ran its third corner after the first had ended; with two it has four, and runs its three corners side by side.

## Open items

The OTA and the PTAT generator are not drawn. The locked limits hold rows on each of them alone with its extracted layout: gain and both phase margins of the OTA, start-up of the generator. signoff/ota.toml and signoff/ptat_gen.toml run those rows on the schematic, where each is met (83.99 dB, 86.25° and 88.30°, and 22.45 µs, at their worst corners in the clean-clone run of eec2b91), and signoff/pending lists the four rows and the two layouts, so those two configurations end SIGNOFF OPEN. Every other part of the specification is built, and the clean-clone runs of 1d539ea and eec2b91 ended SIGNOFF PASS for signoff/sense_core.toml and signoff/spot_sigma.toml (Results). The temperature error over mismatch has figures for all 20 samples (Model, trim and temperature). signoff/pending also lists two misses. The spec check took 58 to 83 minutes on 8 cores over seven clean-clone runs, and its longest run 30 to 42 minutes, against the 30 and 20 minutes aimed for (doc/attempts/ci_time.rst records the attempts); the whole of .ci/run took 101 minutes in the run of eec2b91, against 134 in that of 1d539ea and 80 in that of dcd9aca. The Cs input plates reach 1.45 V (slow_cold) to 1.53 V (fast_hot) at the start of phase 2 in the first cycles after the select changes from a monitor to a 1.3 V test input, above the 1.3 V that the plan sets for the input side of Cs (stress, this circuit). The right plates join the summing node about 0.4 ns before the left plates join their reference, and the summing node still holds the monitor's charge balance. The mux switch is open then, so the mux output stays at or below 1.32 V, the 1.3 V input plus its switch charge, and the sg13_lv nodes at or below 0.69 V; every device on the plates is sg13_hv. The overshoot at the start of phase 1 that the plates had before, 1.47 to 1.49 V, is gone with the right-plate resistors on the plate side (design notes). The whole-macro power-up cases and the select-change run below are from the circuits before the generator's started output and the plate-side resistors, and have not been run again.

The whole-macro power-up cases of `make powerup` (en with the supplies, 1 µs and 20 µs after them, and avdd 10 µs before dvdd, with the controls driven from bench sources) start at every corner on the extracted core, the worst in 12.1 µs at fast_hot. Every whole-circuit deck runs one option set, gear, reltol 1e-3, KLU, gmin 1e-10 and trtol 1 (the trtol that XSPICE sets in the sequencer decks), and the power-up bench adds a 1 ns maximum step. Without these the kit's models stop with a NaN solution at switching events (design notes).

The nMOS process monitor is a 6/2 µm device since the run of commit b060374; block runs of its voltage (doc/attempts/monitor_separation.rst) put the corners about 10 of its 3σ apart against 5.1 with the 1/2 µm device, but that clean-clone run read 3.44 on the modulator's code: the 64-cycle code steps by 0.0037 FS and carries the modulator's own offset, which the block runs leave out. The clean-clone runs of e7a0744 and ded1646 read 7.62 with other mismatch samples (Results): their 8 codes fall on 3 steps against 4 before, so the figure rests on a σ of a few steps of the reading.
