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
 clk, en, sel, swap (dvdd) --> level_up --> clock_gen --> phases
 spot_sigma_seq (dvdd logic): en, sel, swap, triangular decimation of each half
```

## Results

RESULTS_INTRO

RESULTS_TABLE

### What the whole-circuit rows resolve

function_corners holds the plain mean of 192 bits at −0.5, 0 and +0.5 of full scale against the input, before any trim. The plain mean moves in steps of 2/192 = 0.0104 FS, and at these three inputs the modulator settles into idle patterns of period 2 and 4 that divide 192, so an offset of a few millivolts or a gain error near 1 % can leave the figure at 0. The bench therefore also prints count_step_fs and triangular_error_fs, the triangular-window reading of the same 192 bits. In one mean192 run at typical with 5 mV added to tin_p (vin_fs = 0, schematic core, gear integration), the plain mean moved by one count to 0.0104 FS and the triangular reading to 0.0085 FS, against 0 for both without the added 5 mV. At +0.5 FS both read exactly 0.5.

function_typical checks the modulator and the sequencer in temperature mode, not the temperature. The sequencer swaps the two npn13G2 halfway through a 256-bit conversion, and the chopped triangular reading is compared with the core's own ΔVBE. That ΔVBE is read where Cs samples it, 470 ns into phase 1, two cycles before the clock edge that counts the resulting bit. The figure resolves about 1e-3 FS, the quantization of a 128-cycle triangular half. Temperature accuracy is the subject of temperature_error, which needs the model.

### Block benches

These benches are run outside CI by `make blocks` (`signoff sim benches/blocks.toml BENCH --corner CORNER`). The figures below come from those runs on the schematic, with estimated wire loads.

| Block | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| level_up | rise and fall delay (ns) | 2.12, 1.46 | 2.40, 2.29 | 2.13, 1.10 |
| level_up | output with dvdd off (V) | 7e-10 | 2e-12 | 4.4e-7 |
| clock_gen | non-overlap (ns) | 13.4 | 13.8 | 14.2 |
| clock_gen | early phase lead (ns) | 5.06 | 5.08 | 5.52 |
| clock_gen | cmp delay after p1 (ns) | 5.03 | 5.32 | 5.21 |
| clock_gen | avdd current (µA) | 5.81 | 4.67 | 7.40 |
| comparator | decision time (ns) | 2.28 | 3.13 | 2.19 |
| comparator | avdd current at 1 MHz (µA) | 1.18 | 0.90 | 1.63 |
| input_mux | settling to 1 mV (ns) | 62.0 | 61.7 | 63.2 |
| input_mux | break-before-make gap (ns) | 2.33 | 2.20 | 2.71 |
| input_mux | on resistance at 1.3 V (kΩ) | 2.42 | 2.48 | 2.66 |

The comparator offset has a σ of 4.4 mV over 20 mismatch samples at typical. A first-order modulator moves only its integrator state by it.

## Sensing core layout

![sensing core layout](doc/sense_core_layout.png)

The sensing core is drawn by layout/sense_core.tcl from the kit's Magic device generators, with the kit's npn13G2 cell read from sg13g2_pr.gds (`make layout`, about 2 s). The 3-by-3 unit array and its cascodes sit in the middle of a 5-by-5 grid with the 1-unit at the centre and a ring of dummies tied to avdd, and every unit has the same stubs to its wiring tracks. The rsil legs of the two sides are interdigitated and the rppd legs placed side by side, with the two npn13G2 beside each other. signoff/sense_core.toml checks it with the kit's KLayout DRC deck (zero errors), netgen LVS (match) and C-only extraction, and runs the ΔVBE row on the extracted block at every corner. LVS cannot see the placement: a 1-unit moved to a corner of the array still matches, so the common centroid is held by the script alone. The picture is drawn by layout/plot.py (`make plot`).

The figures below come from the sense_core configuration in the clean-clone run named under Results, on the extracted layout (the schematic column from `signoff sim signoff/sense_core.toml dvbe --schematic` at each corner and temperature). The unit operating point is that of a replica of one array unit that the bench biases from vbp and the generator's unit drain.

| Item | typical | slow_cold | fast_hot |
|---|---|---|---|
| ΔVBE error at −40, 27, 125 °C, extracted (%) | 0.0001, −0.0007, 0.032 | −0.079, −0.119, −0.147 | 0.108, 0.159, 0.271 |
| ΔVBE error at −40, 27, 125 °C, schematic (%) | −0.004, −0.005, 0.027 | −0.083, −0.124, −0.153 | 0.104, 0.155, 0.266 |
| unit gm/Id at −40 °C (1/V) | 4.50 | 4.64 | 4.34 |
| unit Vgs − Vth at −40 °C (mV) | 412 | 398 | 429 |

The drawn core covers 33,958 µm² and adds 875 fF of wiring capacitance, 337 fF of it on vbp. The long units run at a Vgs − Vth of about 0.4 V at −40 °C, which keeps the 1:8 ratio's mismatch at 150 µm² a unit within the ΔVBE budget.

## Tools

The project needs these tools on the machine, where the `chip` image has them: `signoff` (the sign-off command of this workplace), ngspice 45 with the XSPICE d_cosim model and ngspice's ivlng.so, Icarus Verilog 13, Magic, netgen, KLayout with its Python module (`PYTHON_EXE`), and the IHP SG13G2 PDK under `PDK_ROOT`. Python packages are listed in requirements.txt and installed by make. `signoff` judges every row of the specification. Only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failure on signoff/pending.

## Use

    make signoff    # builds the logic and the core layout, and runs signoff on every configuration in signoff/
    make test       # installs the Python packages and runs the tests

.ci/run runs both and prints signoff/pending. Outside CI, `make layout` and `make plot` draw the core and its picture, `make blocks` runs the block benches, `make select_change` the settling after a select change (slow_cold, about 50 minutes), and `make powerup` the whole-macro power-up cases at three corners.

## Sources

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ptat_gen, sense_core, input_mux, ota, integrator, comparator, level_up, clock_gen, and the analog top spot_sigma |
| layout/ | Magic script of the sensing core, its EXTBlock step and the plot of its picture |
| rtl/spot_sigma_seq.sv | sequencer: en, sel, swap at half of a conversion, triangular-window and plain decimation of each half |
| benches/ | ngspice decks, the d_cosim harness of the sequencer and its Icarus wrapper |
| spotsigma/ | decimation and the post-processing of the whole-circuit benches |
| signoff/ | sign-off configurations of the macro (kind models) and of the drawn core (kind analog), the locked limits and the pending list |
| tests/ | pytest tests of the decimation and the post-processing, with their cases, and the planted faults in tests/faults/ |
| doc/ | design review, design notes and the attempts at the ΔVBE row |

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
| bit | dvdd | out | decision on the integrator state, valid 10 ns after the rising edge of clk |

## Simulation cost

CPU_INTRO

CPU_TABLE

CPU_OUTRO
