Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that
the supply and temperature ranges allow, with process and passives set
against each other. The corners are defined in the crossing configuration
beside the benches and run with ``make crossings``. The figures below come
from ``signoff sim`` runs of that configuration.

The crossing configuration keys every drawn leaf as the modulator
configuration does. ota1, ota2, the bias and the clock generator enter with
their folded extractions, and sc1, sc2 and the comparator with Magic's. The
block benches of ota2, sc2, the comparator, the bias and the clock generator
ran on the circuits of commit ba3a9ba, and so did ota2_ac and ota2_loop on
ota2 with its 1.1 Mohm common-mode sense. integ2_block instantiates the
integ2 level, which a configuration of leaf cells cannot hold, so it ran on
integ2's own configuration with the seven crossings added
(build/crossings_integ2.toml, which make writes) on the extracted integ2 of
the same commit. Every run ended without an ngspice error or a failed
measure.

The first crossing runs had ota1 and sc1 extracted and every other block on
its schematic. The OTA, bias, comparator and sc1 benches ran on the circuits
of commit f44fdd6, ota2 again on those of commit a23f091 after its gain was
mended, and clkgen_gap and the settling runs on those of commit 044159d.
Their figures are kept in the last table.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_low_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff_high_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - sf_low_cold
     - sf
     - 1.08 V
     - -40 C
     - typical
   * - fs_low_cold
     - fs
     - 1.08 V
     - -40 C
     - typical
   * - ss_passives_low
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passives_high
     - ff
     - 1.32 V
     - 125 C
     - wcs

.. list-table:: Worst figure of the drawn blocks over the seven crossings
   :header-rows: 1

   * - Bench and figure
     - Limit
     - Worst
     - Where
     - Result
   * - ota2_ac dc_gain_db
     - 60 dB
     - 61.9 dB
     - ff_low_hot
     - pass
   * - ota2_loop phase_margin_deg
     - 60 deg
     - 73.2 deg
     - ff_low_hot
     - pass
   * - ota2_loop cm_phase_margin_deg
     - 45 deg
     - 61.3 deg
     - ss_passives_low
     - pass
   * - ota2_block_loop phase_margin_deg
     - 60 deg
     - 67.0 deg
     - ff_low_hot
     - pass
   * - ota2_block_cm cm_settle_ns
     - 488 ns
     - 316 ns
     - ss_low_hot
     - pass
   * - sc2_sample sample_settle_ns
     - 230 ns
     - 138 ns
     - ss_low_hot
     - pass
   * - integ2_block settling_error_pct
     - 0.1 %
     - 0.021 %
     - ss_low_hot
     - pass
   * - integ2_block a2_error_pct
     - -1 to 1 %
     - -0.47 %
     - ff_low_hot
     - pass
   * - integ2_block a2b_error_pct
     - -1 to 1 %
     - -0.15 %
     - ff_low_hot
     - pass
   * - comparator_block decide_ns
     - 20 ns
     - 4.13 ns
     - ss_low_hot
     - pass
   * - comparator_block wrong_decisions
     - 0
     - 0
     - every crossing
     - pass
   * - bias_block startup_us
     - 10 us
     - 0.35 us
     - ss_passives_low
     - pass
   * - bias_block ib1_ua
     - 5.9 to 17 uA
     - 7.17 and 15.23 uA
     - fs_low_cold and ff_low_hot
     - pass
   * - bias_block ib2_ua
     - 2.95 to 8.5 uA
     - 3.59 and 7.62 uA
     - fs_low_cold and ff_low_hot
     - pass
   * - bias_block vcm_error_mv
     - -3 to 3 mV
     - -0.22 mV
     - ff_passives_high
     - pass
   * - bias_block vcmota_ratio
     - 0.205 to 0.225
     - 0.2140 and 0.2142
     - ff_passives_high and ss_passives_low
     - pass
   * - clkgen_block gap_ns
     - 1 ns
     - 3.15 ns
     - ff_high_cold
     - pass
   * - clkgen_block dac_exclusive and reset_idle
     - 1
     - 1 and 1
     - every crossing
     - pass

Each limit is that of the same row in the block's own configuration, and for
ota2_ac and ota2_loop the modulator configuration's. Where a row has a band,
the least and the greatest figure are given. ota2's gain at ff_low_hot is
61.9 dB on the extracted cell with the 1.1 Mohm sense, where the first runs
read 62.3 dB on the schematic with its earlier sense. sc2_sample also prints
the time to 1e-5, which has no row and reaches 322 ns at ss_low_hot, longer
than phi1 (about 235 ns). The comparator's kickback, printed without a row,
is largest at ff_high_cold with 45.2 mV on each input.

.. list-table:: Worst figure over the seven crossings, first runs
   :header-rows: 1

   * - Bench and figure
     - Limit
     - Worst
     - Where
     - Result
   * - ota1_ac dc_gain_db (extracted)
     - 60 dB
     - 62.1 dB
     - ff_low_hot
     - pass
   * - ota1_loop phase_margin_deg (extracted)
     - 60 deg
     - 81.8 deg
     - ff_low_hot
     - pass
   * - ota1_loop cm_phase_margin_deg (extracted)
     - 45 deg
     - 61.0 deg
     - ff_low_hot
     - pass
   * - ota2_ac dc_gain_db, before the mend
     - 60 dB
     - 58.6 dB
     - ff_low_hot
     - fail, mended
   * - ota2_ac dc_gain_db
     - 60 dB
     - 62.3 dB
     - ff_low_hot
     - pass
   * - ota2_loop phase_margin_deg
     - 60 deg
     - 77.0 deg
     - ff_low_hot
     - pass
   * - ota2_loop cm_phase_margin_deg
     - 45 deg
     - 64.7 deg
     - ss_passives_low
     - pass
   * - bias_startup startup_us
     - 10 us
     - 0.43 us
     - ss_passives_low
     - pass
   * - clkgen_gap gap_ns
     - 1 ns
     - 2.70 ns
     - ff_high_cold
     - pass
   * - clkgen_gap dac_exclusive and reset_idle
     - 1
     - 1 and 1
     - every crossing
     - pass
   * - comparator_decide decide_ns
     - 20 ns
     - 2.09 ns
     - ss_low_hot
     - pass
   * - comparator_decide wrong_decisions
     - 0
     - 0
     - every crossing
     - pass
   * - sc1_sample sample_settle_ns (extracted)
     - 118 ns
     - 46.7 ns
     - ss_low_hot
     - pass
   * - integ1_settle settling_error_pct (extracted), three crossings
     - 0.02 %
     - 0.00029 %
     - ff_low_hot
     - pass
   * - integ1_settle_cm at slow_cold, vcmota moved by -0.1 V and +0.1 V
     - 0.02 %
     - 0.0025 %
     - -0.1 V
     - pass

integ1_settle was run at ff_low_hot, ss_low_hot and ff_high_cold only, which
are the crossings nearest the slow tail that the reset once caused. The
first integrator's settling before the reset was mended read 0.0705 % at
ff_low_hot on the schematic.

The failing case, ota2's gain at ff_low_hot, is kept here and not as a row
of the signed-off configuration, because a corner added there would run
every locked row at it. clkgen_gap ran on the clock generator alone, so it
stands for both crossings of the clock generator. The comparator bench
checks decisions for 0.5 mV of either sign without mismatch.
