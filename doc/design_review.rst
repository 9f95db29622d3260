Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand
from the PDK's process specification and model files, with no simulation. A second reading of the plan added two
cases later (items 9 and 10). Each row gives the failing case, its severity, the fix or the reason for none, and
the run or test that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Light-load phase margin. At fast_hot and 0.1 mA the 400/0.5 um pass device is in moderate inversion and
       the output pole (about 1.1 MHz) lies below a 3.4 MHz crossover. Without a bleed the margin is 41 to 44
       degrees.
     - serious
     - The output bleed (5 units of the bias, 25 uA typical) is always present while enabled, and Rz in series
       with Cc places a left-half-plane zero near 1.35 times the crossover.
     - stability bench at 0.1, 0.3, 1 and 2 mA at every corner (row phase_margin)
   * - 2
     - An ideal current sink on a disabled output pulls VOUT below ground, so wake-up would start from a state
       the chip never sees and the shutdown current would include the load.
     - serious
     - Benches that disable the regulator load it with resistors and add sinks only while enabled. A weak NMOS
       pull-down holds VOUT at 0 V while EN is low.
     - wake, function and shutdown benches (rows wake_up, function, shutdown), each printing vout_min_mv
   * - 3
     - Input-pair headroom when slow and hot. The constant-gm bias makes the pair overdrive largest at ss, 2.7 V,
       105 C with rppd at bcs, where the tail keeps little saturation voltage in the fully switched state.
     - minor
     - Wide tail unit (10/1 um per 5 uA) for a saturation voltage near 0.1 V at typical.
     - OTA block bench (row ota_block_headroom at every corner of CI). The slow_hot crossing itself was run
       outside CI on the OTA alone. It gave 100 mV of margin with a 5 uA bias, and 41 mV with 7.5 uA, near what
       the constant-gm bias gives there. The whole regulator has not been run at that crossing, which stays on
       the pending list (key crossings).
   * - 4
     - The overdrive floor at slow_cold is 0.12 V rather than 0.13 V.
     - minor
     - Budgets use 0.12 V. The wake-up sum stays near 1.8 us.
     - wake bench at slow_cold (row wake_up)
   * - 5
     - The output pole at 2 mA is 8 to 14 MHz, not above 15 MHz.
     - minor
     - Table corrected. The model takes its pole from simulation.
     - stability bench at 2 mA (row phase_margin)
   * - 6
     - Systematic offset and finite loop gain are one mechanism and exceed a 5 mV line at fast_hot and 0.1 mA.
     - minor
     - One 10 mV line for both, checked at fast_hot and 0.1 mA.
     - regulation bench at 0.1 mA at every corner (rows output_error, output_error_high, output_error_low)
   * - 7
     - The undershoot estimate used the wrong formula. The tracking error of a 1 us ramp is
       (dI/dt)/(gm2 wu), still about 30 mV.
     - minor
     - Formula corrected.
     - loadstep bench (rows undershoot, undershoot_stretch)
   * - 8
     - Supply rejection at 100 kHz has only about 2 dB of margin at slow_cold, and 6 pF of Cc gave 2.65 MHz.
     - minor
     - Cc near 5.7 pF, and the crossover is not lowered to buy phase margin.
     - psrr bench at every corner (row psrr_100k)
   * - 9
     - No configuration judges the extracted core, so rows that the specification holds on the extracted layout
       would pass on schematics, and a layout edit that breaks LVS would not fail CI.
     - serious
     - Not built yet. When the core is drawn, a configuration of kind analog (rapldo_core) runs DRC, LVS and the
       same benches on the extracted core, and the models configuration simulates the core with parasitics.
     - listed in the pending list under the key layout until the core is drawn
   * - 10
     - A single mismatch figure read as mean plus three sigma misjudges an offset. An absolute error with a
       centred 15 mV sigma reads 39 mV against a true 45 mV, and a signed one hides a negative offset.
     - serious
     - The regulation bench also prints the signed figures error_high_mv and error_low_mv, and each is held to
       40 mV as mean plus three sigma at every corner.
     - regulation bench, 30 fixed-seed samples (rows output_error_high and output_error_low)
