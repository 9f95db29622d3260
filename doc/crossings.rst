Range crossings
===============

The sign-off corners pair slow transistors with cold, the low supply and high passives (slow_cold), and fast
transistors with hot, the high supply and low passives (fast_hot). The specification's ranges allow other pairings,
and some of them load the design harder than either sign-off corner. Five such crossings are run outside CI, on the
whole regulator and on each block alone.

.. list-table::
   :header-rows: 1
   :widths: 14 8 6 10 10 52

   * - Crossing
     - Process
     - VIN
     - Temperature
     - res, cap, hbt
     - Why it matters here
   * - slow_hot
     - ss
     - 2.7 V
     - 105 C
     - bcs
     - The low Rb gives the beta multiplier its largest current and the pair its largest overdrive, so the tail
       has the least room under the 1.16 V common mode while the pair is fully switched.
   * - fast_cold
     - ff
     - 3.3 V
     - -40 C
     - wcs
     - The high Rb and the cold give the least bias current, and Cc is 10% high, so the gate slews slowest and
       the crossover is low (wake-up, supply rejection at 100 kHz). The start-up leg must still start fast, cold
       devices.
   * - fast_hot_low
     - ff
     - 2.7 V
     - 105 C
     - bcs
     - Fast and hot at the low supply gives the least OTA gain with the largest mirror drain imbalance
       (systematic offset), and the light-load output pole is lowest.
   * - slow_cold_bcs
     - ss
     - 2.7 V
     - -40 C
     - bcs
     - The slow, cold pair (highest VT) against low passives, which raise the bias current above that of
       slow_cold and lower Cc and the 200 pF load.
   * - fast_hot_wcs
     - ff
     - 3.3 V
     - 105 C
     - wcs
     - Fast, hot transistors against high passives, which lower gm1 and raise Cc and the load, so the crossover
       is lowest against the light-load output pole. Leakage is highest with the full 3.3 V across the pass
       device.

Every crossing is judged against the rows of the sign-off configuration as they stand. The crossings add no row of
their own, and every limit is the specification's.

Running the crossings
---------------------

The configuration crossings/rapldo_crossings.toml includes signoff/rapldo.toml, with its library, benches and rows,
and adds four of the crossings as corners. The fifth, fast_cold, is a corner of signoff/rapldo.toml itself, so CI
runs it too (see Results). The crossings configuration is kept outside signoff/ because CI runs every
configuration there. You run every crossing with::

   make crossings

The target runs the benches below at each crossing, one ``signoff sim`` for one bench at one crossing, two at
once unless you set CROSSINGS_JOBS (``make crossings CROSSINGS_JOBS=7``). Each run covers every row of its bench,
with FAST high for the rows that set it, so the fast range is run at each crossing too.

.. list-table::
   :header-rows: 1

   * - Benches
     - Rows
   * - bias_block, ota_block, output_stage_block
     - the block rows (start-up, supply ramp, ready delay and level, off current, gain, headroom, leakage)
   * - function, wake, stability, psrr
     - function, function_typical, power_up_peak, wake_up, bias_startup, phase_margin, psrr_100k, psrr_dc_stretch
   * - regulation
     - output_error, output_error_high, output_error_low and output_error_fast_cold, each with 30 mismatch samples
   * - powerup, enable_levels, overload
     - power_up_peak_ramps, power_up_dip, power_up_internal_current, en_high_level, en_low_level, heavy_load,
       short_circuit, short_recovery (the last three in both FAST states)
   * - loadstep, mode_change
     - undershoot, undershoot_stretch, fast_undershoot, fast_release, mode_change, fast_high_level

The fast range's rows run with FAST high in the benches above (wake, stability, psrr, regulation, loadstep), and
the OTA block rows run in both FAST states.

Note that ``--corner`` replaces the corner list of each row, so rows held only at typical (function_typical) or at
one corner (output_error_fast_cold) are judged at the crossings too. The quiescent, shutdown and model benches are
not run at the crossings, and the table lists their rows as not run.

Each run leaves its log in build/crossings/BENCH.CROSSING.log with its exit code beside it, and its decks, ngspice
logs and spec/values.csv and spec/table.md in build/crossings/BENCH.CROSSING/. The table writer
(``tools/results_table.py --crossings``) then writes the table below (doc/crossings_table.rst) from those two files
of each run, with the verdict on each row and its worst value. A missed row is recorded in the table and does not
stop the target. A run that fails to simulate (an ngspice error, a row that was not measured, a missing or garbled
file) is marked FAILED with its reason. The other runs still finish, and ``make crossings`` then exits non-zero.

To run one bench at one crossing while you work on it, use for example::

   signoff sim crossings/rapldo_crossings.toml ota_block --corner slow_hot

Results
-------

The whole-regulator benches simulate the extracted core (capacitance only), and the block benches simulate each
block's schematic. The run recorded below was started on 2026-12-25 at 20:06 UTC with ``make crossings
CROSSINGS_JOBS=7`` on the design with the fast range. In its first pass two of the 65 runs failed. The function
bench at fast_cold gave no function figure, because signoff took its settled error of 1.12 mV for a figure without
its unit's prefix, and the OTA block bench at slow_cold_bcs with FAST low failed its operating point. The function
bench now lists error_mv as printed in mV, the OTA block bench's node shunts went from 1 TOhm to 10 GOhm, and those
two runs were repeated; the table holds the repeated runs. The other four OTA block runs were made with the 1 TOhm
shunts. All 65 runs then simulated and every row was met at every crossing. The figures with the least margin
were these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst crossing
     - Figure there
   * - wake_up
     - at most 3 us
     - slow_cold_bcs
     - 1.05 us
   * - fast_wake_up and fast_heavy_wake (FAST high)
     - at most 1 us
     - slow_hot
     - 0.71 and 0.75 us
   * - phase_margin, least over 0.1 to 2 mA
     - at least 45 deg
     - slow_hot
     - 54.5 deg
   * - fast_light_load_margin (FAST high, 0.1 and 0.3 mA)
     - at least 30 deg
     - slow_hot
     - 38.6 deg
   * - psrr_100k and fast_psrr_100k
     - at least 25 and 30 dB
     - fast_hot_wcs
     - 29.8 and 34.6 dB
   * - output_error and fast_output_error, mean plus 3 sigma
     - at most 40 mV
     - fast_hot_low
     - 6.2 and 11.8 mV
   * - power_up_peak and power_up_peak_ramps
     - at most 1320 mV
     - fast_hot_wcs
     - 1240 and 1234 mV
   * - fast_release (FAST high)
     - at most 1320 mV
     - fast_hot_wcs
     - 1277 mV
   * - power_up_internal_current
     - at most 200 uA
     - fast_cold
     - 144 uA
   * - heavy_load
     - at most 40 mV
     - fast_hot_wcs
     - 8.3 mV
   * - short_circuit (FAST high)
     - at most 30 mA
     - fast_cold
     - 27.9 mA
   * - mode_change
     - at most 40 mV
     - fast_cold
     - 15.7 mV
   * - ota_block_headroom (FAST high)
     - at least 0 mV
     - slow_hot
     - 29.9 mV
   * - bias_block_ready_supply
     - at most 2.6 V
     - slow_hot
     - 2.54 V
   * - psrr_dc_stretch
     - at least 50 dB (stretch)
     - fast_hot_low
     - 76.6 dB

The pair's headroom binds at slow_hot, where the beta multiplier gives the largest current: with FAST high the
switched units keep 29.9 mV above saturation with the pair fully switched at a 1.16 V common mode. The fast
wake-up is slowest at the sign-off corner slow_cold (0.94 us into 10 mA), not at any crossing.

heavy_load is largest at fast_hot_wcs, where the high rppd lowers the current limit's threshold to its lowest.
short_circuit is largest with FAST high at fast_cold, a corner of signoff/rapldo.toml, where the comparator must
switch furthest to hold the gate against the fast tail.

READY comes up at 2.54 V of VIN at slow_hot in the bias block bench, 0.16 V below the lowest input. The ready
detector gave 2.43 V there before it gained its two capacitors and the longer pull-down of its buffer. At
fast_cold the beta multiplier itself starts only near 2.07 V, and READY follows at once.

The lowest phase margin is at slow_hot and 0.1 mA, below that of fast_hot. At 105 C the gm/ID of the pass device
at 0.1 mA falls, so the light-load output pole is low, and the low Rz (bcs) leaves the left-half-plane zero further
above the crossover.

Supply rejection at 100 kHz is lowest at fast_hot_wcs and fast_cold, the two crossings with the passives at wcs.
A high Rb lowers the bias current and gm1, and a high Cc lowers gm1/(2 pi Cc) further, so the crossover at 1 mA
falls and the rejection with it.

.. include:: crossings_table.rst
