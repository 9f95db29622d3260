Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand
from the PDK's process specification and model files, with no simulation. Items 1 to 8 come from that review.
Items 9 and 10 come from the review of the changed plan (power-up hold, layout and sign-off configurations).
Items 11 to 14 were found in the project's own runs of the first cut. Items 15 to 19 come from runs of the
signed-off design outside its rows and from a reading of the drawn core with its extraction, and items 20 to 24
from the review of the plan for hardening, the fast range and the views for a chip team. Each row gives the failing
case, its severity, the fix or the reason for none, and the run or test that covers it in this project.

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
     - OTA block bench (row ota_block_headroom at every corner of CI), and the range crossings (make crossings),
       which ran the OTA bench and the whole regulator (extracted core) at slow_hot. The OTA bench gave 100 mV of
       margin there with its fixed 5 uA bias, and a copy fed with the bias block's 6.69 uA gave 58.7 mV. The
       whole regulator met every row at slow_hot.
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
     - LU.b measured per N+ region instead of at every point. A 28 um row of 10/1 um units tied at one end has
       its far end 8 um over the 20 um limit, yet a per-region distance reads 0 um and the PDK's deck finds
       nothing.
     - serious
     - Every NMOS row of the drawn core has a substrate tie strip along its full length, so no point of N+
       active is more than about 13 um from a tie. The project's own rule script measures the largest distance
       from any point of N+ active outside an n-well to the nearest tie.
     - rule script known-answer tests (a 30 um strip tied at one end reads -10 um, tied at both ends +5 um) and
       its run on the drawn core (row lu_b_margin of the rapldo_core configuration); the planted layout fault
       missing_units_tie removes one strip and must fail that row
   * - 10
     - The plan gave two input-pair geometries (4/1.5 um in the offset budget, four 8/2 um devices in the
       layout), so LVS or the derived Vov, gm1 and Rz could follow the wrong one.
     - minor
     - One geometry, 16/2 um a side as two 8/2 um devices, in the schematic and in the drawn ABBA quad.
     - LVS of the drawn core (rapldo_core configuration)
   * - 11
     - No configuration judged the extracted core, so rows that the specification holds on the extracted layout
       passed on schematics, and a layout edit that breaks LVS would not have failed CI.
     - serious
     - The core is drawn. The rapldo_core configuration (kind analog) runs DRC, LVS and a wake-up row on the
       extracted core, and the rapldo configuration simulates the core from its extraction (capacitance only).
     - both configurations in CI
   * - 12
     - A single mismatch figure read as mean plus three sigma misjudges an offset. An absolute error with a
       centred 15 mV sigma reads 39 mV against a true 45 mV, and a signed one hides a negative offset.
     - serious
     - The regulation bench also prints the signed figures error_high_mv and error_low_mv, and each is held to
       40 mV as mean plus three sigma at every corner.
     - regulation bench, 30 fixed-seed samples (rows output_error_high and output_error_low)
   * - 13
     - Power-up peak. While VIN ramps with EN high, nothing holds the pass gate until the bias runs, so VOUT
       followed VIN to 1.53 V at typical, 1.73 V at slow_cold and about 1.87 V at ff, 2.7 V, 105 C with passives
       at bcs. A 1.2 V load can't take that.
     - serious
     - A bias-ready detector (a bias unit and a long NMOS on PGATE against a PMOS ratioed to the bias mirror)
       drives a second gate pull-up, so the gate is held at VIN until READY comes up at 1.95 to 2.24 V of VIN. READY and READYB are wired
       locally in the drawn core, because their wire load decides whether the hold keeps up with the ramp.
     - function bench at every corner (row power_up_peak, vout_max_mv at most 1320 mV) and the range crossings
   * - 14
     - The AC benches checked only that NBIAS exceeded 0.3 V in their operating point. At slow_cold that point
       comes from ngspice's transient fallback, which could leave the loop anywhere.
     - minor
     - The stability and supply-rejection benches also stop when VOUT lies more than 50 mV from 1.2 V in their
       operating point, so a figure is never taken around a wrong state.
     - stability and psrr benches at every corner (rows phase_margin, psrr_100k)
   * - 15
     - Power-up was not monotonic. With EN tied to VIN, the output rose with VIN, fell back toward 0 V when the hold
       caught up, and only then regulated. On a 0.5 us ramp it peaked at 1453 mV at fast_hot.
     - serious
     - A 74 fF MIM capacitor from VIN to READYB keeps READY low from the first volt of VIN, and a 36/0.5 um hold
       PMOS on READY holds the gate at VIN against the ramp.
     - powerup bench at ramps of 0.5, 5 and 200 us at every corner (rows power_up_peak_ramps, power_up_dip,
       power_up_internal_current), and the range crossings
   * - 16
     - EN was not a clean CMOS input. With EN below VIN the EN inverter's PMOS conducted and the shutdown switches
       half turned on, so the output fell by 18.9 mV at 1 mA (fast_hot, EN at 2.7 V on 3.3 V). At 0.7 VIN the
       regulator turned off altogether.
     - serious
     - An enable buffer whose first stage has long devices (1/20 and 1/40 um) drives full-rail ENI and ENB to every
       switch.
     - enable_levels bench at every corner (rows en_high_level and en_low_level)
   * - 17
     - Nothing limited the output current, and the pass path was drawn for 2 mA. A 1 Ohm short drew 56.7 mA at
       typical and 90 mA at fast_cold.
     - serious
     - A current limit senses a 1/400 copy of the pass device in a 22.6 kOhm rppd resistor, compares that voltage
       with VREF and pulls the gate up. The pass path is redrawn for 30 mA.
     - overload bench at every corner (rows heavy_load, short_circuit, short_recovery), rule script row
       pass_path_capacity of the rapldo_core configuration, planted fault open_sense_drain
   * - 18
     - The drawn core coupled switching nets into the reference (EN to VREF 2.78 fF, FB to VREF 6.07 fF), hung loop
       joints on single cuts, drew the OTA mirror ABAB, gave the pair's drains different neighbours and put GATE
       beside PGATE (5.77 fF).
     - minor
     - Shield tracks and spines on VSS, a track order that keeps switching nets away from the bias and loop nets,
       two cuts at every level of every signal joint, an ABBA mirror between dummies, and shields on both sides of
       the pair's drain tracks.
     - LVS and extraction of the redrawn core (rapldo_core configuration), coupling figures in the design notes
   * - 19
     - The model can't be run by a chip team and misleads outside wake-up (no parameter file ships, it holds 1.2 V
       with EN low, regulates from a 1.1 V input, and has no limit on current pushed into VOUT).
     - serious
     - Not fixed yet. The datasheet lists what the model leaves out.
     - none yet; the model's parameter files, its out-of-range behaviour and its speed are later work
   * - 20
     - The OTA block bench fed its tail from a fixed 5 uA source, which made the headroom figure optimistic at
       slow_hot (100 mV against 58.7 mV with the real bias current). With a larger tail for a fast range, the PMOS
       mirror runs out of headroom first.
     - serious
     - The OTA block bench takes NBIAS from a real bias block and FAST from its own buffer. The mirror is 10/2 um
       a side (four times the W/L of the first 5/4 um, the same gate area), so it stays saturated with 2.5 times
       the tail, and the pair is 32/2 um a side (ABBAABBA) for headroom at slow_hot.
     - OTA block bench in both FAST states at every corner (rows ota_block_headroom and ota_block_gain) and at
       the slow_hot crossing; regulation bench with FAST high over 0.1 to 10 mA with mismatch (row
       fast_output_error); mode_change bench (row mode_change)
   * - 21
     - A current-limit threshold mirrored from NBIAS spreads 2:1 over the corners, which does not fit between an
       onset of 14 mA and a short of 30 mA.
     - serious
     - The threshold is VREF across an rppd resistor, which spreads by the resistor's 10%.
     - overload bench at every corner and crossing in both FAST states (rows heavy_load, short_circuit and
       short_recovery); wake bench with FAST high into 120 Ohm (rows fast_heavy_wake and fast_heavy_inrush)
   * - 22
     - The pass path was sized for 10 mA at most while the limit allows 30 mA.
     - serious
     - Two rows of 50 fingers of 4 um with 0.64 um Metal1 strips, each its own column of cuts up to TopMetal1, and
       TopMetal1 straps of 3 um.
     - rule script (row pass_path_capacity, at least 30 mA) with its known-answer tests
   * - 23
     - Switching the extra tail units of a fast range at their gates would share charge with NBIAS.
     - serious
     - The six fast-range units keep their gates on NBIAS and are switched in their drains by a 40/0.5 um NMOS.
     - mode_change bench, FAST toggled with 10 ns edges at 1 and 2 mA (row mode_change)
   * - 24
     - A dip window closed at the first entry into the band reads 0 mV for an output that overshoots and collapses,
       and a clamp on VOUT released by READY passes the peak and dip rows while the pass device conducts into it.
     - serious
     - The dip window ends at the last entry into the band with the running peak capped at 1.176 V, and the hold
       acts on the gate. The input current while READY is low is held by a row.
     - power-up dip extractor's known-answer tests (an overshoot that collapses reads 1076 mV), rows power_up_dip
       and power_up_internal_current
   * - 25
     - Documents claimed 30 mA for every short. A short closed in 10 ns from 10 mA with FAST high peaks above it
       (extracted macro, outside the rows).
     - minor
     - The documents state the limit for a lasting short.
     - no row
