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
     - dvbe_error and dvbe_error_mismatch at −40, 27 and 125 °C. The conversion law is not built yet (pending).
   * - R2
     - y = (x − v0)/m with v0 the input-referred offset doubles the offset.
     - serious
     - y = (x − vo)/m with vo = −m·v0, so y = x/m + v0.
     - Not built yet: the trim is pending.
   * - R3
     - Rising and falling v0 differ by the lag of the leaky integrator, so a one-step agreement test refuses good captures.
     - serious
     - Agreement tolerance from the lag estimated from the capture.
     - Not built yet: the trim is pending.
   * - R4
     - For p above 0.9998 the 011 range is a few ramp steps wide, so equation 12 cannot see a failed OTA.
     - serious
     - p reported with its ramp floor, model p from the OTA gain and the block decay.
     - Not built yet: the trim and the model are pending.
   * - R5
     - A plain count of 16384 cycles carries 0.68 K of quantization into the reading.
     - serious
     - Triangular-window decimation of each chopped half in the sequencer.
     - function_typical (chopped triangular reading of 256 bits), tests/test_decimate.py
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
     - function_typical for the chopped reading. The temperature row with model parameters at three temperatures is pending.
   * - R9
     - A whole-circuit cycle costs seconds, so long transistor runs do not fit in CI.
     - moderate
     - 192-bit points run side by side, a 256-cycle temperature run, the logic through d_cosim, one cycle timed first.
     - CPU table in the README.
