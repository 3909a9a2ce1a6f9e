Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that
the supply and temperature ranges allow, with process and passives set
against each other. The corners are defined in the crossing configuration
beside the benches and run with ``make crossings``. The figures below come
from ``signoff sim`` runs of that configuration, with ota1 and sc1 extracted
and every other block on its schematic. The OTA, bias, comparator and sc1
benches ran on the circuits of commit f44fdd6, ota2 again on those of commit
a23f091 after it was mended, and clkgen_gap and the settling runs on those of
commit 044159d.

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

.. list-table:: Worst figure over the seven crossings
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
