nMOS monitor separation attempts
================================

The stretch row asks that the nMOS monitor code separate the slow and fast corners by 8 times its 3σ of mismatch (goal monitor_separation_sigmas). The clean-clone run of commit 9ad6b4f read 5.35: codes of 0.4118 FS (slow_cold) and 0.3346 FS (fast_hot) at 27 °C, and σ = 0.00481 FS over 8 samples at typical.

Each attempt below changes only the size of the lv nMOS monitor (xmonn in cells/sense_core.spice) and was run on the schematic of ptat_gen and sense_core alone: a 50 µs transient with en after the supply ramp, mon_n averaged over 45 to 49 µs, at typical with 8 mismatch samples (fixed seeds) and at slow_cold and fast_hot at 27 °C without mismatch. The separation is |mon_n(slow) − mon_n(fast)| / (3σ). These are block runs of the monitor voltage, not the modulator's code; with the 1/2 µm device they gave σ = 4.77 mV against the code's 0.00481 FS, so the monitor device carries nearly all of the code's spread. An 8-sample σ is itself uncertain by about a quarter.

.. list-table::
   :header-rows: 1

   * - W/L (µm)
     - Area (µm²)
     - mon_n slow / fast (V)
     - σ (mV)
     - Separation
   * - 1/2 (first design)
     - 2
     - 0.4207 / 0.3478
     - 4.77
     - 5.1
   * - 2/4
     - 8
     - 0.3931 / 0.3345
     - 3.29
     - 5.9
   * - 3/6
     - 18
     - 0.3769 / 0.3252
     - 2.84
     - 6.1
   * - 1/8
     - 8
     - 0.5417 / 0.4931
     - 4.91
     - 3.3
   * - 4/2
     - 8
     - 0.3093 / 0.2426
     - 2.54
     - 8.8
   * - 6/2 (chosen)
     - 12
     - 0.2809 / 0.2149
     - 2.16
     - 10.2
   * - 6/3
     - 18
     - 0.2890 / 0.2282
     - 2.08
     - 9.7
   * - 8/2
     - 16
     - 0.2612 / 0.1956
     - 1.93
     - 11.3
   * - 8/3
     - 24
     - 0.2678 / 0.2073
     - 1.86
     - 10.8
   * - 10/2
     - 20
     - 0.2463 / 0.1809
     - 1.78
     - 12.2

Area at the same W/L lowers the mismatch but also the separation, because a longer device moves further into strong inversion where the mirror current's resistor corner (lower current at slow, higher at fast) cancels part of the threshold shift. A wider device at the same length runs at a lower current density, deeper in weak inversion, where its VGS follows the threshold: the separation stays near 66 mV while the mismatch falls with the area.

The 6/2 µm device is in cells/sense_core.spice and in layout/sense_core.tcl. Wider devices separate further, but they bring mon_n at fast_hot below 0.21 V. The ota bench covers an input common mode down to 0.1 V, which the monitor (input common mode mon_n/2) meets at 0.107 V with 6/2 µm, and would leave with 8/2 µm (0.098 V). The row is judged in CI on the modulator's code with the extracted core; the README gives that run's figure.

Result on the code
------------------

The clean-clone run of commit b060374 (extracted core) read codes of 0.2794 FS at slow_cold and 0.2206 FS at fast_hot, and 0.2353 to 0.2500 FS over the 8 samples at typical, so monitor_separation_sigmas was 3.44, below the 5.35 of the 1/2 µm device. The separation of the codes, 0.059 FS, is close to the block runs' 0.066 V, but the code's spread is not the monitor's: the 8 codes fall on 4 steps of the 64-cycle reading (0.0037 FS each) and include the modulator's offset (about 2 mV σ from input_offset). The block runs of the monitor voltage do not predict the code's σ, and the row is not met. A next attempt has to be judged on the code itself, with the modulator's offset and the reading's step in the budget.
