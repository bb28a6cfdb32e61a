ΔVBE correction attempts
========================

Every attempt was run with benches/dvbe.sp on ptat_gen and sense_core in ngspice 45 with the kit's corner libraries, through ``signoff sim`` on the schematic. The figure is dvbe.error_pct, the ΔVBE averaged over both BJT assignments against (kT/q)·ln 8, in percent. Resistor values are at 27 °C typical, as fractions of the PTAT resistor (54.16 kΩ). The specification's limit is ±1.0 %, mean plus 3σ. The row is met by attempt A4, which is the version in cells/sense_core.spice.

Nominal
-------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Network
     - typical −40 / 27 / 125 °C
     - slow_cold −40 / 27 / 125 °C
     - fast_hot −40 / 27 / 125 °C
     - Worst
   * - A0
     - no resistors
     - 1.571 / 2.722 / 4.434
     - 1.640 / 2.784 / 4.484
     - 1.487 / 2.649 / 4.376
     - 4.48
   * - A1
     - rsil 0.0234 only (2 × 0.5/45.65 µm)
     - −0.340 / 0.312 / 1.296
     - −0.308 / 0.319 / 1.268
     - −0.370 / 0.315 / 1.345
     - 1.35
   * - A2
     - rsil 0.0281 only (2 × 0.5/55.2 µm)
     - −0.729 / −0.178 / 0.659
     - −0.705 / −0.183 / 0.612
     - −0.746 / −0.157 / 0.732
     - 0.75
   * - A3
     - rppd 0.0042 (4/3.24 µm) below rsil 0.0526 (4 × 0.5/51.6 µm)
     - 0.284 / 0.325 / 0.422
     - 0.207 / 0.211 / 0.250
     - 0.388 / 0.479 / 0.651
     - 0.65
   * - A4
     - rppd 0.0040 (4/3.085 µm) below rsil 0.0545 (4 × 0.5/53.5 µm)
     - −0.003 / −0.004 / 0.032
     - −0.082 / −0.121 / −0.146
     - 0.105 / 0.156 / 0.270
     - 0.27

rsil alone cannot meet the slope, because rsil against rppd changes by a factor of 1.60 from −40 to 125 °C while the raw error needs 2.74. The rppd term is flat against the PTAT resistor and lowers the correction by a constant. A4 was retuned from A3 with the sensitivities dE/dRsil = −ρ(T) and dE/d(7·Rp) = +1, with ρ(T) the rsil to rppd ratio normalised to 27 °C. The remaining corner spread follows the wcs and bcs resistor corners.

Mismatch
--------

Typical corner, 20 samples with signoff's fixed seeds.

.. list-table::
   :header-rows: 1

   * - Generator pair
     - −40 °C mean, σ
     - 27 °C mean, σ
     - 125 °C mean, σ
     - Worst mean ± 3σ
   * - 1 and 8 npn13G2
     - +0.011, 0.121
     - +0.030, 0.149
     - +0.094, 0.210
     - +0.724 (125 °C)
   * - 4 and 32 npn13G2 (in the sources)
     - +0.016, 0.084
     - +0.009, 0.092
     - +0.035, 0.119
     - +0.391 (125 °C)

Most of the spread is the PTAT current, through the 10 % area factor that the kit draws for every npn13G2 instance, times the 2 to 4 % correction. The chopped average removes the mismatch of the two sensing BJTs.
