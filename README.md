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

RESULTS_TABLE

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

## Tools

The project needs these tools on the machine, where the `chip` image has them: `signoff` (the sign-off command of this workplace), ngspice 45 with the XSPICE d_cosim model and ngspice's ivlng.so, Icarus Verilog 13, and the IHP SG13G2 PDK under `PDK_ROOT`. Python packages are listed in requirements.txt and installed by make. `signoff` judges every row of the specification. Only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failure on signoff/pending.

## Use

    make signoff    # builds the logic for the benches and runs signoff on every configuration in signoff/
    make test       # installs the Python packages and runs the tests

.ci/run runs both and prints signoff/pending.

## Sources

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ptat_gen, sense_core, input_mux, ota, integrator, comparator, level_up, clock_gen, and the analog top spot_sigma |
| rtl/spot_sigma_seq.sv | sequencer: en, sel, swap at half of a conversion, triangular-window and plain decimation of each half |
| benches/ | ngspice decks, the d_cosim harness of the sequencer and its Icarus wrapper |
| spotsigma/ | decimation and the post-processing of the whole-circuit benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the decimation and the post-processing, with their cases |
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

CPU_TABLE
