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

The target runs the benches below at each crossing, one ``signoff sim`` for one bench at one crossing, at most two
at once. On the extracted core it took about 27 minutes, most of it in the 30 mismatch samples of each regulation run.

.. list-table::
   :header-rows: 1

   * - Benches
     - Rows
   * - bias_block, ota_block, output_stage_block
     - the block rows (start-up, supply ramp, off current, gain, headroom, leakage)
   * - function, wake, stability, psrr
     - function, function_typical, wake_up, bias_startup, phase_margin, psrr_100k, psrr_dc_stretch
   * - regulation
     - output_error, output_error_high and output_error_low, each with 30 mismatch samples

Note that ``--corner`` replaces the corner list of each row, so rows held only at typical (function_typical) are
judged at the crossings too. The loadstep, quiescent and shutdown benches are not run at the crossings, and the
model bench does not exist yet. The table lists their rows as not run.

Each run leaves its log in build/crossings/BENCH.CROSSING.log with its exit code beside it, and its decks and
ngspice logs in build/crossings/BENCH.CROSSING/. tools/crossings_table.py then writes the table below
(doc/crossings_table.rst) with every figure that each bench printed and the verdict on each row. A missed row is
recorded in the table and does not stop the target. A run that fails to simulate (an ngspice error, a row that was
not measured, a line of the log that the script cannot read) is marked FAILED with its reason. The other runs still
finish, and ``make crossings`` then exits non-zero.

To run one bench at one crossing while you work on it, use for example::

   signoff sim crossings/rapldo_crossings.toml ota_block --corner slow_hot

Results
-------

The whole-regulator benches simulate the extracted core (capacitance only), and the block benches simulate each
block's schematic. In the run recorded below, all 40 runs simulated and every row was met at every crossing. The
figures with the least margin were these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst crossing
     - Figure there
   * - wake_up
     - at most 3 us
     - fast_cold
     - 0.96 us
   * - phase_margin, least over 0.1 to 2 mA
     - at least 45 deg
     - slow_hot
     - 56.5 deg
   * - psrr_100k
     - at least 25 dB
     - fast_hot_wcs
     - 27.5 dB
   * - output_error, mean plus 3 sigma
     - at most 40 mV
     - fast_hot_low
     - 19.1 mV
   * - power_up_peak
     - at most 1320 mV
     - fast_hot_wcs
     - 1262 mV
   * - ota_block_headroom
     - at least 0 mV
     - slow_cold_bcs
     - 98.6 mV
   * - bias_block_ready_supply
     - at most 2.6 V
     - slow_hot
     - 2.43 V
   * - psrr_dc_stretch
     - at least 50 dB (stretch)
     - slow_hot
     - 55.3 dB

The first run on the extracted core, with the ready detector's pull-up gated by NBIAS, found one failure. At
fast_cold the regulator never started in 3 of the regulation bench's 30 mismatch samples (output_error 2107 mV),
because the pull-up's current grew with VIN until it held READYB high against the detector's leg. The pull-up is
now ratioed to the bias PMOS (design notes, section on the fast_cold crossing), and fast_cold has become a corner
of signoff/rapldo.toml with its own row output_error_fast_cold, so CI holds that case at every landing.

The lowest phase margin is at slow_hot and 0.1 mA, below that of fast_hot. At 105 C the gm/ID of the pass device
at 0.1 mA falls to about 12 per volt (17 at -40 C), so the light-load output pole is low, and the low Rz (bcs)
leaves the left-half-plane zero further above the crossover. fast_hot_wcs keeps 63.2 degrees because its high Rz
moves the zero down.

Supply rejection at 100 kHz is lowest at fast_hot_wcs and fast_cold (27.5 and 27.8 dB), the two crossings with
the passives at wcs. A high Rb lowers the bias current and gm1, and a high Cc lowers gm1/(2 pi Cc) further, so the
crossover at 1 mA falls and the rejection with it.

READY comes up at 1.95 V of VIN at fast_cold, where the beta multiplier itself starts only near 1.95 V, and at
2.43 V at slow_hot, 0.27 V below the lowest input. The power-up peak stays between 1235 and 1262 mV at every
crossing.

The OTA and output stage block benches are fed from a fixed 5 uA bias source, so their figures follow the
transistor corner but not the resistor corner. At slow_hot the bias block gives 6.40 uA per unit, 28% above the
bench's source, so ota_block_headroom (100 mV there) overstates the margin of the tail at that crossing. A copy of
the OTA bench fed with 6.69 uA (the first cut's unit current there) gave 58.7 mV, still positive.

.. include:: crossings_table.rst
