Design notes
============

Each note gives a failure met while the design was built, its cause and the fix. Figures are from the schematic.
Block figures come from the block benches in bench/block/, and whole-regulator figures from the benches in bench/.

Bias current too high with the first Rb
---------------------------------------

An rppd of 36 um (w=1u) gave 7.5 uA per branch instead of 5 uA. The 10/1 um units run in moderate inversion, where
the beta multiplier's current falls roughly as R^-1.34 rather than the square-law R^-2. Rb was lengthened to 49 um,
which gives 5.0 uA at typical, 3.6 uA at slow_cold and 7.1 uA at fast_hot (bias block bench).

Start-up leg current
--------------------

A weak long PMOS alone in the start-up leg drew 1.7 uA at typical after start-up, above the 1 uA budget. A
diode-connected PMOS in series takes one threshold off its gate drive, and the leg now draws 0.19 uA at typical
and 0.56 uA at fast_hot. With the kick device's gate tied low the bias stayed at 0.17 nA, so the leg is needed.

Input pair too small
--------------------

The planned 4/1.5 um pair gave only 68 uS at typical, because it runs in moderate inversion and the square-law
estimate overstates gm. Two 5/1.5 um devices per side gave 94 uS and 43.5 dB, with only 77 mV of tail margin at
slow_hot. Two 8/2 um devices per side (16/2 um) give 100 uS, 46.9 dB and at least 99 mV of margin at the three
corners. A longer 8/3 um device raised the gain to 49 dB but cut gm to 84 uS, so it was not used.

Tail saturation voltage above plan
----------------------------------

The 10/1 um unit's saturation voltage is 137 mV at typical in the PSP model, not the planned 0.1 V, and the tail
carries 18.7 uA rather than 20 uA because its drain sits near 0.3 V while the diode is at 0.69 V. The headroom
margin is still positive at every corner (row ota_block_headroom), so the unit was kept.

Nulling resistor value
----------------------

The first Rz of 29.8 um gave 7.7 kOhm rather than 8 kOhm, because the end resistance and the effective width had
been left out. With the OTA replaced by an ideal 100 uS transconductor, 8 kOhm gave 53.5 degrees at fast_hot and
0.1 mA, as the plan's hand model predicts. Rz was raised to 35 um (9.1 kOhm, 56.5 degrees on that bench) to leave
room for the real OTA's mirror pole. The whole regulator gives 59.8 degrees at fast_hot.

Operating point at slow_cold
----------------------------

With reltol=1e-4, the AC benches' operating points at slow_cold failed gmin and source stepping and fell back to
ngspice's transient operating point. Node hints (.nodeset) for the enabled state and the default reltol let the
supply-rejection bench converge directly. The stability bench still falls back at 0.1 and 0.3 mA at slow_cold.
Each operating point is checked for a running bias, and runs with other solver settings, which fell back at other
loads, gave the same margins within 0.02 degree. signoff prints a note for this bench.

Bench scripting
---------------

In ngspice's control language `let x = a > b` is read as output redirection, so comparisons use `gt`. A vector of
an earlier plot is reached as `{$name}.vector` with the plot's name in a variable, and a parameter named `ln`
clashes with the function of that name.

Space between two wide lines
----------------------------

The layout rule script first measured the space beside wide lines as the kit's deck does for M1.e, Mn.e, Mn.f and
TM2.bR: a shielded separation check of each metal against its own wide part, which is what is left after shrinking
and regrowing by half the class width. It found a 0.21 um gap between a 2 um Metal1 line and a 0.5 um one, but
nothing between two 2 um lines. A wide neighbour's edges lie on both inputs of the check and shield the pair. The
kit's deck has the same gap. Run on its Metal1 table, it gave no M1.e marker for two 2 um lines 0.2 um apart over
20 um, while a 0.2 um line at the same space beside a 2 um line was flagged. The script now measures with
shielding off, and a test with two wide lines facing each other guards it. Take the wide-line margins from the
script, because a clean run of the kit's deck does not show that two wide lines are far enough apart.

Open points
-----------

These were seen in the runs above and are not failures of a row yet.

- Power-up overshoot. While VIN ramps from 0 V in 5 us with EN high, nothing holds the pass gate near VIN until the
  bias has started (VIN near 2 V), so VOUT follows VIN to 1.53 V at typical, 1.73 V at slow_cold and 1.67 V at
  fast_hot (function bench, vout_max_mv). No row of the specification limits it. A gate pull-up that stays on
  until the bias runs would remove it.
- Light-load offset at fast_hot. The output sits 14 mV high at 0.1 mA (function and regulation benches), against
  the budget's 10 mV line for systematic offset. At fast_hot the PMOS mirror's diode has a source-gate voltage of
  1.57 V while the gate node, and so the mirror's output device, sits only 0.53 V below VIN at light load. The
  output device is close to the edge of saturation and the OTA gain falls. A wider mirror with a smaller
  overdrive would keep it saturated. The row output_error is met with 21.5 mV.
- The output bleed carries about 28 uA at typical rather than 25 uA, because its drains sit at 1.2 V and the
  unit diode at 0.69 V. The quiescent current is 58.4 uA against the 70 uA limit.
- The pass device's simulated leakage at fast_hot is 14 nA. The device model has no n-well to substrate diode, so
  the well leakage of the pass array is missing until the layout is extracted.
