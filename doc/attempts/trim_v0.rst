Trim v0 at every ramp phase
===========================

The trim takes v0 = (v1 + v2)/2 from the first return of the count to zero on each pass and averages the two passes. The trim_reference_v0 row judges one ramp, whose first point lies on the bench's grid, and that ramp meets the row. A tester's ramp can start at any phase of a step against the clock. Because v2 − v1 is always odd, each pass's v0 lies on a one-step grid, and the rising and falling rounding errors do not cancel. The row asks for the average to hold within half a step, |r/(2fs)|.

The estimators below were compared over ten sub-step phases of the ramp (0 to 0.9 of a step) and three integrator starting states (0, +0.3 and −0.4 V), on 2^17-cycle ramps over ±0.9 of full scale with the count started at −0.8 and +0.8 of full scale and armed at 64. Each figure is the worst of the 30 ramps, as the v0 error over half a step. They come from doc/attempts/trim_v0_sweep.py, which writes the modulator and the count again in numpy, so the figures are of the model and not of the RTL engine (run of 24 December 2026). The sweep's indexing of the bits against the ramp values was not matched to that of model/ramp_tb.sv, and its figures for the first return differ from the engine's. Ramp captures through the RTL engine in Icarus showed the reference set at 1.18 at two phases (design review, W1).

.. list-table::
   :header-rows: 1

   * - Parameter set (p, g, t, a, b)
     - First return
     - 16 start offsets
     - Trend of the count
   * - reference (0.9, 0.99, 0.01, 1.01, −0.97)
     - 0.818
     - 0.745
     - 0.753
   * - gain 1.2, offset 30 mV (0.9, 1.2, 0.01, 1.03, −0.97)
     - 1.570
     - 1.195
     - 0.876
   * - leak near 0.99 (0.99, 0.99, 0.01, 1.01, −0.97)
     - 1.578
     - 0.766
     - 0.699
   * - lower p (0.8, 0.99, 0.01, 1.01, −0.97)
     - 1.924
     - 0.737
     - 0.802
   * - nearly ideal (0.9999, 0.99, 0, 1, −1)
     - 1.000
     - 0.313
     - 0.244

First return
------------

This is the engine as built. Every set but the reference misses the bound at some phase. The per-pass v0 moves in whole steps as the phase changes, because the bits near v1 and v2 lie on a plateau of the leaky modulator's DC curve and do not change for a fraction of a step. Only the mapping of the indices to volts moves.

16 start offsets
----------------

The count is restarted at each of 16 successive cycles after v1, and each restart has its own return to zero. In the engine this takes one counter, because the count from offset j returns when the first count comes back to the level that it had at offset j. The 16 estimates mostly round the same way, because the offsets lie inside one plateau of the pattern, and the error of the set with the higher gain stays above the bound (1.195). In variants of the sweep that were run once and not kept, 64 and 256 offsets gave 1.133 and 1.125 for that set. Eight offsets 1500 cycles apart, in other plateaus, gave 1.07, and eight 997 cycles apart 1.195, so the errors of separate offsets are not independent.

Trend of the count
------------------

The count is averaged over two half-windows of 64 cycles after v1, and over two half-windows of 64 cycles that open where the returning count reaches 53, so that the window straddles v2. The line through each pair of means gives the count's trend at each end, and v2 is taken where the trend at the end returns to the level that the trend at the start gives for the cycle before v1. This is a continuous estimate, with no parity grid. It holds every set within the bound at every phase and state in the sweep, the worst at 0.876. The spread that is left (about 0.4 of the bound, one standard deviation) did not shrink with windows of 256 cycles in a variant of the sweep that was not kept, and for the nearly ideal set it falls to 0.05, so it belongs to the leaky modulator's response over the whole pass and not to the state at the ends.

In the engine the trend takes four accumulators of about 14 bits for each pass, a window counter and the cycle at which the end window opens, and four more results a pass for the tester to read.

Built
-----

The engine keeps the four trend sums of each pass, the cycle at which the end window opens and the first and last cycle of the extreme, and the trim takes each pass's v0 from the trend. A design review of that change (doc/design_review.rst, T1) found the trend of one ramp pair above the bound for offsets of +3, +20 and −30 mV and for (p, g) = (0.99, 0.5), up to 1.28, so the tester runs a second pair half a step on and the trim averages the four passes. trim_reference_v0 is the worst over the ten phases and three states through the RTL engine in Icarus, 0.571 for the reference set (signoff sim of trim_reference at typical, 24 December 2026). Through the engine's reference counts (spotsigma/engine.py) the worst over the same phases and states was 0.604 with a 41 mV offset, 0.769 with a gain of 1.2 and a 31 mV offset, 0.501 at p = 0.99 and 0.998 at p = 0.98.
