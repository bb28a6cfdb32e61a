CI time attempts
================

The specification aims at a CI of 30 minutes. The spec check of signoff/spot_sigma.toml, with the extracted core, is to finish within 30 minutes on 8 cores, with no single run longer than 20 minutes. The clean-clone run of commit 9ad6b4f took 3842 s (64 minutes) for about 474 CPU-minutes of ngspice, and that of 7a9367f took 4684 s (78 minutes) once the model, trim, logic and flow were added. After the cuts below, the run of e7a0744 took 4132 s (69 minutes), its longest run 36 minutes, that of ded1646, from the same sources but for documents, 3469 s (58 minutes), its longest run 30 minutes, and that of 2acb1a0, with the same GDS, 4986 s (83 minutes), its longest run 42 minutes. Attempts A1 to A3 below were made against an earlier aim of 45 minutes, and A4 to A6 on the cause of the cost of a whole-circuit cycle. Every run is ngspice 45 on the extracted core, through ``signoff sim`` or on the netlist that it writes.

Where the time goes
-------------------

A 45 µs mean192 run at typical (vin_fs 0, gear, reltol 1e-3, 20 ns maximum step, trtol 1 under XSPICE) took 40549 time points, 12030 of them rejected, in 248 s. Past 20 µs it accepted 702 points a cycle, in four clusters after the clock edges (counted in 10 ns bins of the clock phase):

.. list-table::
   :header-rows: 1

   * - Phase after the rising clock edge
     - Events
     - Accepted points a cycle
   * - 0 to 10 ns
     - clock rise, p2 opens (9 ns)
     - 147
   * - 20 to 30 ns
     - p1 closes (22 ns), comparator clock (27 ns), decision (28 ns)
     - 183
   * - 500 to 510 ns
     - clock fall, comparator reset, p1 opens (508 ns)
     - 163
   * - 520 to 530 ns
     - p2 closes (522 ns)
     - 95

The rest of the cycle, about 960 ns, takes about 110 points. Each point evaluates about 400 PSP devices through OSDI, which is 83 % of the time.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - No.
     - Change
     - Result
   * - A1
     - ngspice's default trtol of 7 in place of the 1 that it takes under XSPICE (``xtrtol=7``)
     - From t = 0, a 45 µs run took 31 s against 222 s, but the supply ramp stopped with "timestep too small" at every corner (xtrtol 2 to 4 stopped at some corners). Switched on after the start-up by ``stop when``/``resume`` at trtol 1 (this session): switched at 8 µs it stopped at 12.0 µs, switched at 30 µs it stopped at a clock edge at 33.0 µs (typical, vin_fs 0). Rejected.
   * - A2
     - Trapezoidal integration in place of gear
     - 20 % fewer time points and the same first 39 decisions, but with the plates parked it stopped at clock edges in 6 of 9 mean192 runs, the function run and 7 of 10 monitor runs of a clean-clone run. Rejected. The stress bench, which had used it at reltol 1e-4, stopped at clock edges once the generator and multiplexer were changed, and now runs the whole-circuit option set.
   * - A3
     - Fewer cycles where a row allows it
     - The monitor reading went from 128 to 64 cycles (about 58 CPU-minutes saved). The three functional decks stop 2 µs after their last counted bit instead of 6 µs (237, 109 and 301 µs), about 7 CPU-minutes. The 32 settle cycles stay: the select-change run (``make select_change``) shows agreement within one count at 32 cycles, and no shorter settle was run. A 2 ns maximum step, tried for the power-up cases, cost 26 % more time on the 45 µs mean192 run (313 s against 248 s). cshunt (1 fF on every node) and the Sparse solver in place of KLU were tried on the power-up cases and did not change their stops.

The cuts of A3 moved no figure beyond its resolution. The clean-clone spec check took 3842 s before them and 3534 s after them (run of b060374), against 4041 s before the core was drawn. At typical the plain 192-bit mean read no error at any of the three inputs before and after. Its triangular reading read exactly 0 and 0.5 at 0 and +0.5 FS before (schematic core) and after, and −0.4970 at −0.5 FS after. function_typical read 0.000248 FS before and 0.000019 FS after, both within its 1e-3 FS resolution. At typical without mismatch the nMOS monitor code read 0.3845 FS over 128 cycles and 0.3860 FS over 64 cycles (one count is 0.0037 FS), with mon_n at 0.3832 V in both runs. At slow_cold and fast_hot the monitor codes moved by 2 to 4 counts (0.4186 to 0.4118 FS and 0.3485 to 0.3346 FS), between runs that also differ in the circuit (drawn core, parked plates), so the effect of the shorter window alone was not isolated there.

Attempts on the cause
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - No.
     - Change
     - Result
   * - A4
     - Locate the stops at trtol 7
     - A 40 µs copy of the function deck at typical with xtrtol=7 and a 5 ns maximum step, every node saved, stopped at 8.019 µs. In its last accepted points busy2 falls from 1.98 to 1.65 V and clear2 rises from 0.10 to 0.31 V in one step, while p1eb, p1 and p1e are still at their rails and the steps have grown from 1.3 to 1.95 ns. After the stop every device reads NaN. itl4 of 10 or 100 gives the same run, since ngspice 45 takes at least 100 iterations a step (1313 at the last point, 13 shortened retries of 101). With bench controls in place of the sequencer (no XSPICE device, so trtol 7) the macro stopped at 11.03 µs, and the stops remained as blocks were removed: 6.52 µs without the core, 16.03 µs without the core and multiplexer, 10.02 µs for the clock generator, level shifters, integrator and comparator on ideal bias, 18.52 µs with a feedback source in place of the comparator, and 10.02 and 11.02 µs (5 and 10 ns maximum steps) with every switch of the integrator removed as well. The clock generator with its level shifters and 50 fF phase loads stopped in 5 of 16 runs of 60 µs (maximum steps 2.5 to 25 ns), and with ideal clk_h and en_h in 1 of 16. Over 24 runs of the macro (maximum steps 2.5 to 30 ns, 40 µs) 15 stops fell 18.6 to 20.5 ns after a rising edge (p1 start), 4 at 518 to 519 ns (p2 start), 3 at 25.5 to 26.3 ns (cmp and the StrongARM) and one in the supply ramp. The clock generator with Berkeley level-1 MOSFETs in place of the kit's PSP103 ran 16 of 16 at trtol 7. The cause is a Newton step that fails where a cascade or a regeneration begins after a quiet stretch: PSP103 has no voltage limiting, and ngspice begins the shortened retries of an OSDI device from the failed iterate, so none of them recovers. The design notes have the mechanism.
   * - A5
     - Circuit changes at those events
     - 30 fF on each of the four sharpening nodes of the clock generator (clear1, clear2, late1_b, late2_b) ran the generator 16 of 16 at trtol 7, but the macro stopped in 6 of 24 runs, 5 of them at the comparator decision (28.5 ns). 10 fF stopped the generator in 9 of 16 runs and 5 fF in 1 of 16. Schmitt triggers in place of the four sharpening inverters stopped in 16 of 16 runs at trtol 7 and in 13 of 16 at trtol 1, and ran 16 of 16 at trtol 7 with level-1 MOSFETs. Rejected: the stops follow the step sequence, not a node that leaves its range, and a load chosen for the step control has no reason in the circuit.
   * - A6
     - Tolerances and breakpoints at trtol 7
     - chgtol = 1e-15 ran 22 of 24 macro runs of 40 µs at typical, and both stops fell in the supply ramp. Over the ramp alone (0 to 4.5 µs, 24 maximum steps at each of three corners) 5 of 72 runs stopped, 1 of 72 at trtol 1, none with a breakpoint every 2 ns through the ramp and 2 with one every 5 ns. With chgtol = 1e-15 and the 2 ns ramp breakpoints a 40 µs function run at typical took 232 s of CPU time against 246 s at trtol 1, with the same 34 decisions. Without the sequencer, from 20 to 40 µs, a cycle took 2731 Newton iterations against 3443 at trtol 1. Breakpoints in the 45 ns after each clock edge instead of chgtol did not hold: every 2 ns a run stopped at the comparator decision on a 0.5 ns step, and every 1 ns 7 of 8 runs at three corners ran, at 2463 iterations a cycle. trtol 14 with chgtol = 5e-16 stopped in 6 of 24 runs. Without chgtol, trtol 2, 3 and 4 with the 2 ns ramp breakpoints and maximum steps of 5, 10 and 20 ns (nine 40 µs function runs at typical, side by side) stopped in 8 of 9 runs, 19.5 to 20 ns, 25.7 ns and 507 ns after a rising edge, each ending in "Timestep too small" with "trouble with" the generator's npn13G2 (xbias.xq1_0); the one that ran (trtol 3, 10 ns) took 249 s of CPU time against 270 s for trtol 1 in the same batch. Rejected: the one set that holds takes back nearly all that trtol 7 saves.

Cuts
----

The dummy ring of the drawn core is 8 long devices in place of 16 pairs (32 devices) (design notes), which took a 40 µs function run at typical from 266 s to 246 s of CPU time with the same 34 decisions. The offset bench takes a 5 ns maximum step in place of 1 ns, which gave the same mean ± 3σ of 20 samples to 0.001 mV (design notes) and took a run at typical from 115 s to 76 s.

The whole of CI
---------------

This project's CI gives .ci/run 7200 s. The run of 04a788a did not end within it there; its clean clone here took 7941 s: tests 315 s, the spec check of spot_sigma 4822 s and its planted faults 2776 s. signoff gives each fault of a configuration an equal share of the cores for the whole of its run, 2 of 8 with three faults. The temperature bench under fault_circuit_model, whose every sampling run drifts and runs again with 20 more cycles, took 1143, 1296 and 1631 s at its three corners, and ran the third after the first had ended. Three changes, none to a circuit, a deck's figures or a row, took the clean-clone run of eec2b91 to 6033 s, with the same table to the last digit:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Result in the run of eec2b91
   * - fault_circuit planted in signoff/ota.toml, the configuration of the OTA on its own, where the OTA bench read 48.37 dB under it at slow_cold in the run of eec2b91
     - spot_sigma has two faults, so fault_circuit_model has four cores and its three corners run side by side: faults 1353 s against 2776 s
   * - A sampling run again with 20 more cycles begins with the option set that ended the shorter run, which has the same start and first cycles
     - At fast_hot the bench took 1351 s against 1631 s. In the run of 04a788a the longer run at 70 °C had stopped with the two option sets that stopped the shorter run, for 333 s, before the third went through
   * - The cocotb run of the engine in eight shares of its 39 streams, and the tests on every core with pytest-xdist
     - 101 s against 315 s

The run of c6a7892, with the same decks, took 5791 s here (spec check 4346 s, faults 1325 s) and did not end within 7200 s in CI, where it stopped in the planted faults after the spec check had passed; CI's runs of dcd9aca and 1d539ea had gone 4 and 16 % faster than their clean clones here, and this one at least 24 % slower. The temperature bench under fault_circuit_model ran a 20-cycle sampling run of about 117 s after every drifting one, its three corners on three of the eight cores. A drifting run is now taken again with its summing start moved to the level that its four sampled summing levels settle to (a ratio of about 0.8 a cycle under the fault), then by the secant of drift against shift, and the 20-cycle run stays for a start that both miss (design notes). In the clean-clone run of 49bf7fd the faults took 760 s against 1325 s, with every such run settled at the first shot and the same table to the last digit; the whole of .ci/run took 5645 s, of which the spec check 4738 s, against 4346 s for the same decks in the run of c6a7892 (599 CPU-minutes of runs against 548).

What stands
-----------

Every whole-circuit deck, stress and power-up included, runs gear, reltol 1e-3, KLU, gmin 1e-10 and trtol 1. In the clean-clone run of ded1646 the spec check took 3469 s (58 minutes) against the 30 aimed for, and its longest run, the 301-cycle function run, 30 minutes against 20. Its runs add up to 442 CPU-minutes, so on 8 cores it cannot end before 55 minutes whatever their order; a whole-macro cycle costs 4.5 to 6.4 s of CPU time (README, Simulation cost). The runs of e7a0744 and 2acb1a0, of the same decks and with the same figures, took 4132 s and 4986 s, their runs 530 and 636 CPU-minutes. What would bring the spec check within 30 minutes is a cycle about half as expensive, and the edge clusters above are set by the truncation error of gear at trtol 1. A larger trtol needs the kit's PSP103 to converge on steps of a nanosecond or more across a cascade, which it does not, or a chgtol that restores the small steps. The same stops at clock edges with "trouble with npn13g2_nx_vbic" are reported for switched HBT and MOS circuits on this kit (IHP-Open-PDK issue 765, "Convergence issues in transient simulation with switched HBT devices"), where convergence also needed a short time step. The item stays on signoff/pending with these figures.
