CI time attempts
================

The aim is a spec check of signoff/spot_sigma.toml, with the extracted core, within 45 minutes on 8 cores. The clean-clone run of commit 9ad6b4f took 3842 s (64 minutes) for about 474 CPU-minutes of ngspice, so even a perfect packing of its runs on 8 cores would take 59 minutes. The aim is not met. The three attempts below are each on the whole-circuit decks (benches/mean192.sp, benches/function.sp, benches/monitor.sp), run with ``signoff sim`` in ngspice 45.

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

What stands
-----------

Every whole-circuit deck, stress and power-up included, runs gear, reltol 1e-3, KLU, gmin 1e-10 and trtol 1. The CPU table in the README gives each bench's time from the clean-clone run. What would bring the spec check within 45 minutes is a cheaper cycle, not fewer cycles: the edge clusters above are set by the truncation error of gear at trtol 1, and each trtol or method that takes fewer points stops the run, as in A1 and A2. The same stops at clock edges with "trouble with npn13g2_nx_vbic" are reported for switched HBT and MOS circuits on this kit (IHP-Open-PDK issue 765, "Convergence issues in transient simulation with switched HBT devices"), where convergence also needed a short time step.
