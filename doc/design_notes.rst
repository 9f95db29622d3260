Design notes
============

Each note gives a failure met while the design was built, its cause and the fix. Block figures come from the block
benches in bench/block/, which always simulate the schematic, and whole-regulator figures from the benches in bench/.
The notes up to the power-up hold were made on the schematic. From the first drawn core on, each figure says whether
it is schematic or extracted (capacitance only, from the core drawn by layout/rapldo_core.py).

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

Power-up overshoot with EN high
-------------------------------

With EN tied to VIN, the first cut let the output follow the input while VIN ramped from 0 V in 5 us. Until the
bias has started, nothing holds the pass gate, and the gate's coupling to the discharged output turns the pass
device on. A second gate pull-up now sits beside the EN pull-up in the output stage and is driven by READY from the
bias block, so the gate is held at VIN while EN is low or the bias is not ready. READY is the buffered output of a
detector in which one 10/1 um unit of NBIAS pulls against a weak 1/20 um PMOS. That pull-up was later ratioed to
the bias PMOS (see the note on the fast_cold crossing below).

A detector on the bias current alone was not enough. At fast_hot the beta multiplier runs from about 1.3 V, and with
the gate released that early the output rose to 2.12 V. Once the output comes within about 0.9 V of VIN, the OTA's
PMOS mirror has no headroom, the VREF side of the pair takes the tail current and pulls the gate down, and the output
follows VIN until VIN passes about 2.2 V. The unit's path therefore runs through a long 1/20 um NMOS whose gate is
PGATE. It conducts only once VIN exceeds the bias PMOS's source-gate voltage (1.16 to 1.18 V at the three corners)
plus about 1.2 V, so READY comes up at 2.34 to 2.37 V on the bias block's supply ramp. That is above the 1.66 to
1.98 V that the OTA needs to hold the output at 1.2 V (1.2 V plus the mirror's source-gate voltage, less the
pair's gate-source voltage), and below the 2.7 V input. The rows
bias_block_ready and bias_block_ready_supply hold the delay and this level.

The highest output of the function bench (vout_max_mv) is now limited by the row power_up_peak to 1320 mV. At
slow_cold the peak now comes from the load release at 22 us, and the power-up part peaks at 1205 mV.

.. list-table:: Highest output in the function bench, mV (schematic)
   :header-rows: 1

   * - Design
     - typical
     - slow_cold
     - fast_hot
     - ff, 2.7 V, 105 C, passives bcs
   * - EN pull-up alone
     - 1532
     - 1731
     - 1669
     - 1868
   * - with READY
     - 1243
     - 1244
     - 1260
     - 1253

The ff, 2.7 V, 105 C case is not a corner of the sign-off configuration and was run once with the function bench
outside CI. The release costs up to 59 ns of wake-up and up to 2.5 uA of quiescent current, mostly the weak PMOS
pull-up, which draws about a third of a unit current once the bias runs. The review of the changed plan had put the
release at about 20 ns.

.. list-table:: Cost of the release (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Bench
   * - wake-up at 1 mA, before and after
     - 0.745 to 0.788 us
     - 1.189 to 1.248 us
     - 0.481 to 0.518 us
     - wake
   * - quiescent current, before and after
     - 58.4 to 60.2 uA
     - 42.0 to 43.2 uA
     - 82.1 to 84.6 uA
     - quiescent
   * - EN to READY
     - 0.084 us
     - 0.130 us
     - 0.071 us
     - bias block
   * - VIN at which READY comes up
     - 2.34 V
     - 2.37 V
     - 2.35 V
     - bias block

The shutdown current at fast_hot is 0.015 uA before and after. The gate is held within 56 to 71 mV of VIN on
READY alone against the 20 uA of the OTA stand-in (output stage block bench).

The added devices take their own mismatch draws, so the 30 samples of the regulation bench differ from the first
cut's. The nominal output error is unchanged (14.43 mV at fast_hot), and the mean plus three sigma now reads
23.1 mV there instead of 21.5 mV.

A bias that never reports ready
-------------------------------

With the long NMOS's gate tied to VSS in a temporary edit of the bias netlist, READY stays low and the gate stays at VIN. The
rows function_typical and function fail with a settled error of 1782 mV at typical, and the bias block bench stops
on its check that READY is high at the end of the supply ramp, so every bias_block row fails. The row wake_up does
not catch it. The output stays near 0 V, the wake-up extractor takes that as the final value, and it returned
2.34 us, which met the row. The row power_up_peak reads 303 mV and is met as well. The extractor has since been
given the expected rail (see the note on a dead output below), so a trace like this one now fails wake_up too.
That is shown by the extractor's tests on a 5 mV output. The stuck-READY run itself was not repeated.

Spine ends that missed their straps
-----------------------------------

In the first drawn core the short Metal3 pieces that join the VOUT spine to Cc's bottom plate, and the VIN spine to
the VIN strap, were drawn to fixed heights rather than to the spines' ends. LVS put the bleed drains and Cc on a
net of their own, and the next run reported that the PMOS rows reached VIN only through the n-well. Both pieces
now run to the ends that the tracks give the spines.

Bias start-up slowed by its wiring
----------------------------------

The first extraction gave a bias start-up of 0.63 us at slow_cold against 0.069 us on the schematic, and a wake-up
of 1.82 us against 1.29 us. The start-up leg charges KICK with about 0.2 uA, and KICK ran through the long Metal3
spines at the core's left edge: 45 fF of wiring, 9 fF of it to ENB, which pushed KICK to -0.36 V at the enable edge.
With every coupling of KICK moved to ground in a copy of the extracted netlist, the start-up took 0.07 us, and a
four times stronger leg only brought it to 0.40 us, so the wire was the cause. KICK, READY and READYB are now wired
among their own devices on short local spines, the long spines sit at a 1 um pitch, and the switching nets (EN,
ENB) are kept at the edge, away from the bias nets, with the VSS spine between them. KICK now carries 8.5 fF, and
the bias starts in 0.137 us at slow_cold (extracted).

Power-up hold lost after extraction
-----------------------------------

With READYB on the long spines (53 fF, 20 fF of it to VSS and 14 fF to READY), the power-up peak at fast_hot rose
to 1478 mV on the extracted core, against 1258 mV on the schematic. The weak 1/20 um pull-up can't lift that load
at the function bench's 0.66 V/us ramp, so READYB lagged at a fifth of VIN, READY rose with VIN and the gate was
released from about 0.7 V of VIN on. A 6/8 um PMOS gate capacitor from VIN to READYB held READYB at 0.65 of VIN
and brought the peak back to 1257 mV, but it added 0.35 us to the wake-up at slow_cold (1.84 us), because READYB
must then discharge through the detector's weak leg at every enable. It was removed again. Local wiring alone gave
READYB 11.7 fF and READY 9.1 fF, and the peak is 1242 to 1257 mV at the three corners with a wake-up of 1.37 us at
slow_cold (extracted). The hold depends on READYB's wire load, so keep that net short in any change of the layout.

Rule script and the extracted netlist
-------------------------------------

signoff refuses the figures of a command bench that never reads the extracted netlist, because they could belong to
another circuit. The rule script measures the GDS, so it now also reads that netlist (--netlist) and checks that
its subcircuit holds as many MOS devices as the GDS has gates. A netlist from another layout, or one without the
cell, stops the run.

Wake-up extractor on a dead output
----------------------------------

With READY stuck low the output stays near 0 V, and the extractor took that as the final value and returned
2.34 us, which met the row. The wake benches now pass --expect 1.2, and the extractor refuses a final value more
than 10% from it. Its tests cover outputs that settle at 5 mV, 0.6 V and 2.4 V.

Operating-point hints in the extracted netlist
----------------------------------------------

The hints of the AC benches named nets inside the blocks (xdut.xcore.xbias.pgate). The extracted netlist is flat,
with those nets renamed (xbias_pgate), and signoff passes a .nodeset unchanged, so ngspice stopped on it. The
hints now name only the core's own nets (VOUT, NBIAS and GATE), and the operating points at every corner pass the
benches' checks on NBIAS and VOUT.

Bias-ready detector at the fast_cold crossing
---------------------------------------------

The range crossings on the extracted core found that at ff, 3.3 V, -40 C with the passives at wcs the regulator
never started in 3 of the regulation bench's 30 mismatch samples (the schematic gave 1 of 30). The bias ran, but
READYB stayed at 2.43 V, so the gate stayed at VIN and the output at 0 V. The weak pull-up had its gate on NBIAS, so
its current grew with the square of VIN - NBIAS and reached the order of a bias unit at 3.3 V, while the unit and
the long NMOS that pull READYB down carry a low bias current there (high Rb).

The pull-up now has its gate on PGATE, so once the bias runs it is a 1/10 um copy of the bias PMOS (6/4 um) and
carries a fifteenth of the bias current at every corner and supply. While the supply ramps PGATE floats low and the
pull-up is on, as before. A 1/0.5 um PMOS on EN holds READYB at VIN while the regulator is disabled, because PGATE
then sits at VIN. The regulation bench at that crossing now gives 7.2 mV (mean plus three sigma, extracted), and
the crossing is kept in CI as the corner fast_cold of the rapldo configuration with its own output-error row.

The ratio was chosen on the VIN at which READY comes up (bias block bench, schematic). A third of the bias current
(1/2 um) gave 2.72 V at typical and left READY low at slow_hot (ss, 2.7 V, 105 C). A ninth (1/6 um) gave 2.60 V at
slow_hot, 0.1 V below the lowest input. A fifteenth (1/10 um) gives 1.95 V at fast_cold, 2.17 to 2.24 V at the
specification's corners and 2.43 V at slow_hot. At fast_cold the beta multiplier itself starts only near 1.95 V,
and READY follows at once, for any ratio tried (1.95 to 1.96 V). The block row on this level had held it between
2.1 and 2.6 V, a fixed stand-in for the OTA's own need, which moves with the corner. The row now holds only the upper
bound, and whether READY comes late enough is judged where it matters, by power_up_peak on the whole regulator at
every corner (1244 to 1258 mV, extracted) and at the crossings. With the weaker pull-up the quiescent current fell
from 57.8 to 56.4 uA and the wake-up at slow_cold from 1.37 to 1.33 us (extracted).

With the 1/6 um pull-up, one schematic sample at fast_cold (seed 8) stopped with a time step too small at the enable
edge. The same sample ran with reltol=1e-4, and the extracted netlist, which CI simulates, ran all 30 samples with the default tolerance.

Two layout builds at once
-------------------------

With two planted faults that rebuild the layout in signoff/rapldo.toml, one clean-clone CI run failed the fault
check because a build stopped while loading the PDK's PCell library (FileNotFoundError on
/tmp/via_stack_code_pre.py). The library writes and deletes files of fixed names in the temp folder as it loads,
so two builds that start together can delete each other's file. The layout script now gives the library a temp
folder of its own, and three builds started at once all completed.

Real-number model and the supply step
-------------------------------------

In the first cut of the model, a change of the low-passed supply moved the gate side of the Miller capacitor as well
as the feed-through path, so a supply step added a response of about step*w_u*t*exp(-w_u*t) to the feed-through.
One time constant after a 0.1 V step the output was 57 mV off where the parameter set gives 20 mV, and the
rejection at 100 kHz came out about twice the measured one (model tests, both simulators). The voltage across Cc
now follows the low-passed supply with the gate, so the supply reaches the output through the feed-through alone,
and the step test matches within 1%. The same first cut let the bleed pull the output to -30 mV before the pass
device conducted, which the NMOS to VSS can't do, so the output is now held at or above ground.

Model against the transistors
-----------------------------

The model's wake-up is 5.6 to 13.1% later than the transistors' at the four corners (model bench, 2026-12-25), with
9.3% at typical against the 15% limit. At typical the model's output reaches 50 mV 44 ns after the transistors'
and leaves the slew sooner, because its tanh law for the input pair gives up current earlier than the real pair.
The bias delay is taken as the later of READY at half of VIN and half of the final tail current, 105 ns at
typical, where READY is the later one.

Power-up that was not monotonic
-------------------------------

In the notes from here on, the figures of the previous core come from the new powerup, enable_levels and overload
benches run once on it with `signoff sim` (extracted), and the present design's figures from `signoff run
signoff/rapldo.toml` of 2026-12-25 (16:30 UTC, extracted) unless another run is named.

The powerup bench ramps VIN from 0 V in 0.5, 5 and 200 us with EN tied to VIN and 1 mA of load. On the previous
core (extracted) the output rose with VIN, fell back toward 0 V when the hold caught up, and only then regulated.
The fall reached 649 mV at typical and 832 mV at slow_cold, the 0.5 us ramp peaked at 1453 mV at fast_hot and
1364 mV at fast_cold, and the input drew up to 935 uA beyond the load while READY was low.

READYB was the cause. Before the bias runs nothing drives it, and its capacitance to VSS kept it near 0 V while VIN
ramped. Its inverter then drove READY up with VIN, the 2/0.5 um pull-up on READY let the gate go, the gate followed
the discharged output through Cc, and the pass device conducted. A 7 x 7 um MIM capacitor from VIN to READYB (74 fF,
several times the node's 15 fF of wiring) now makes READYB follow the ramp before the bias runs, and the detector's
own pull-up holds it once the bias runs. The hold is a 36/0.5 um PMOS (W/L 72) in place of the 2/0.5 um pull-up,
sized to charge the gate node (about 6.5 pF with Cc) at the 0.5 us ramp's 6 V/us from about 1 V of VIN.

The first extraction of this fix missed power_up_internal_current, with 222 uA at typical on the 0.5 us ramp.
READY itself floated up with VIN through the hold's gate capacitance until its buffer's NMOS could conduct, near
0.8 V of VIN, and until then the pass device conducted into the output capacitor with its gate near 0.07 V. A
16 x 16 um MIM capacitor from READY to VSS (384 fF) keeps READY below a fifth of VIN until the buffer takes over.
With that capacitor alone the buffer's crowbar current became the largest term while READYB fell slowly at the
release (211 uA at fast_cold, schematic), so the buffer's NMOS is now 1/10 um. Shorter local wires for ENIB, ENI
and READYB in the layout helped as well.

.. list-table:: Cost of the power-up hold (extracted)
   :header-rows: 1

   * - Row
     - Before
     - After
   * - wake_up, slow_cold
     - 1.33 us
     - 1.48 us
   * - quiescent, typical
     - 56.4 uA
     - 66.7 uA
   * - power_up_peak, worst corner
     - 1258 mV
     - 1257 mV

The quiescent figure also carries the current limit's comparator and its sense branch (next note), and the EN
buffer draws nothing with EN at a rail. The wake-up is slower because READYB must discharge the 74 fF capacitor
through the detector's leg at every enable, and because the NBIAS and GATE nets carry more devices.

EN at CMOS levels
-----------------

The enable_levels bench holds EN at 0.7 VIN and then at 0.3 VIN. On the previous core the EN inverter's PMOS
conducted with EN below VIN and the shutdown switches turned on: at 0.7 VIN the regulator switched off altogether
(the output shifted by 1133 to 1684 mV at three corners and 11 mV at slow_cold), and at 0.3 VIN the input drew 4 to
43 uA (extracted). An enable buffer now drives every switch. Its first stage has long devices (PMOS 1/20 um, NMOS
1/40 um), so it draws at most 0.25 uA at fast_hot with EN at 0.3 VIN, and two small inverters give full-rail ENI
and ENB. The output shift at 0.7 VIN is now 0.002 mV (extracted).

Current limit
-------------

A 1 Ohm short drew 56.7 mA at typical and 90 mA at fast_cold on the previous core. The limit senses a 1/400 copy of
the pass device (one 1/0.5 um finger beside the pass rows, gate on GATE) in a 22.6 kOhm rppd resistor and compares
that voltage with VREF in an NMOS pair biased by one NBIAS unit. Above the threshold the comparator's sense side
feeds a PMOS diode, which a 16/0.5 um PMOS mirrors onto GATE. The threshold is VREF over the resistor, so it spreads
with the rppd corners (10%) instead of with the bias current (2:1). The mirror gives four times the OTA's tail
current, so the limit holds the gate against the fully switched OTA.

Three changes came from the runs. A 13-segment resistor left an output error of 32.8 mV at 14 mA at the
fast_hot_wcs crossing (schematic), where the high rppd lowers the threshold, so the resistor has 12 segments. The
first cut of the mirror (2/1 and 16/1 um) let the short's input current reach 29.5 mA at fast_cold on the extracted
core, because the gate falls by about 1 V through Cc when the output collapses and the heavy LIMIT node slewed for
some 20 ns on the comparator's few uA before the mirror caught it. With 1/0.5 and 16/0.5 um devices and LIMIT wired
among its own devices (11.7 fF), the worst short current is 23.9 mA at fast_cold (extracted). The pass path was
redrawn for 30 mA (layout notes below).

When a short is released the output rises at the limit current into 200 pF before the loop takes the gate back,
so it overshoots: up to 1357 mV at fast_hot at the four corners and 1444 mV at the slow_hot crossing (schematic). No row holds
this, and the datasheet lists it under limits of use. The wake-up draws at most 1.64 mA from VIN, far below the
limit's onset, so the limit never acts during a wake-up.

Quiescent budget
----------------

The quiescent current at typical is 61.5 uA at 0.1 mA and 66.7 uA at 2 mA (extracted), against 70 uA. The limit's
comparator takes one NBIAS unit (about 4.8 uA at typical), and its sense branch takes 1/400 of the load (5 uA at
2 mA). The EN buffer and the hold draw nothing once the regulator is enabled. The margin left is about 3 uA.

Layout repairs
--------------

The drawn core was reworked for the repairs that a reading of its extraction asked for. VSS shield tracks run
between the EN and VREF gate tracks and between the FB and VREF spines, the rows' tracks are ordered so that no
switching net (EN, ENIB, ENI, ENB, READY, READYB, KICK) runs beside VREF, FB, NBIAS, PGATE or SENSE, every signal
joint on the loop has two cuts at every level, the OTA mirror is drawn ABBA between dummies, and the pair's drain
tracks each sit between VSS shields.

.. list-table:: Extracted couplings (capacitance only)
   :header-rows: 1

   * - Nets
     - Before
     - After
   * - EN to VREF
     - 2.78 fF
     - 0.08 fF
   * - FB to VREF
     - 6.07 fF
     - 1.84 fF
   * - GATE to PGATE
     - 5.77 fF
     - 0.98 fF
   * - GATE, all wiring
     - 89.6 fF
     - 130.0 fF

The pass device is now two rows of 50 fingers of 4 um. Each source and drain strip is 0.64 um of Metal1 and its
own column of cuts (six at each via level) up to TopMetal1, where 3 um straps carry VIN between the rows and VOUT
around them to pins at the right edge. The rule script rates that path at 32.0 mA (Metal1 strips), against the
30 mA that the limit allows a lasting short. The rule script first took the pass device as the single diffusion
with the most gate width, which counted one of the two rows. It now takes every PMOS diffusion whose strips reach
both pins, and a known-answer test with two rows guards it. The two rows' diffusions are also joined at one source
strip.
The core grew from 78.9 x 171.6 um to 81.6 x 214.2 um.

Pins and the LEF abstract
-------------------------

The first LEF that Magic wrote from the core had no DIRECTION on any pin and a USE only on VSS, each Metal3 pin
was its whole spine (up to 143 um long), and its ORIGIN was 0.6 0.6, because Cc's bottom plate reaches 0.6 um
left of and below the drawing's origin. layout/lef.tcl now sets each port's class and use with Magic's port command
before `lef write -hide -pinonly`, so a pin is only its drawn pin shape at the edge and the rest of its net is
obstruction. The script stops on a port that its table lacks and on a table entry that the cell lacks, because
`port NAME` on an unknown name only prints a message. The layout script moves the cell to the origin and draws
prBoundary around it.

The VSS shield between the FB and VREF spines ended 70 um below the top edge, so the two spines ran side by side
at 1.7 um up to their pins. The shield now runs to the top edge, where it is a second VSS pin. The table gives the
extracted wiring (capacitance only) of the nets concerned, from `signoff extract signoff/rapldo_core.toml` before
and after the change.

.. list-table:: Extracted wiring capacitance (capacitance only)
   :header-rows: 1

   * - Net or pair
     - Before
     - After
   * - FB to VREF
     - 2.04 fF
     - 0.45 fF
   * - VREF, all wiring
     - 35.9 fF
     - 37.9 fF
   * - FB, all wiring
     - 26.3 fF
     - 28.3 fF
   * - NBIAS, all wiring
     - 166.0 fF
     - 166.1 fF
   * - whole core (rapldo_core.wiring_fF)
     - 1399 fF
     - 1406 fF

The capacitance that VREF and FB gained is to VSS. After the change the wake-up at slow_cold is 1.445 us and the
phase margin at fast_hot 55.2 deg (`signoff sim` of the wake and stability benches of signoff/rapldo.toml,
extracted), as in the datasheet's sign-off run. With FAST high the margins at fast_hot are 66.41 and 40.19 deg,
against 66.38 and 40.17 deg in that run.

A TopMetal2 route over Cc would couple into the gate through Cc's top plate, which sits on the gate's side of Rz.
Magic's IHP technology reads TopMetal2.nofill (134/23) as its TopMetal2 obstruction type, so the layout draws that
layer over Cc and the Rz end's landing, and the LEF carries a TopMetal2 OBS there and nowhere else.

OTA block bench with the real bias
----------------------------------

The OTA block bench fed its tail from a fixed 5 uA source, which made the headroom figure optimistic at slow_hot,
where the real bias gives more current. It now takes NBIAS from a bias block behind the enable buffer. The headroom
at slow_hot fell from 100.2 to 59.5 mV (schematic), and the worst over the sign-off corners is 131 mV at slow_cold.
The gain is at least 46.0 dB (fast_hot). Its operating points needed .nodeset hints for the servo loops at
slow_cold, and the bench now stops when NBIAS, the tail current or a servo is off its target.

Power-up bench and the 200 us ramp
----------------------------------

The power-up dip extractor takes the final value over the last fifth of each trace. At the slow_hot crossing the
regulator starts only near 182 us of the 200 us ramp, so a trace that ended 8 us after the ramp averaged the
output before the start and the extractor refused it. Each ramp now runs for 1.25 times the ramp plus 10 us, so its
last fifth starts after VIN has settled.

Fast range: pair headroom at slow_hot
-------------------------------------

FAST high switches six more 10/1 um units into the tail through a 40/0.5 um NMOS in their drains, so the tail is
2.5 times its normal value (about 50 uA at typical). With the 16/2 um pair and eight extra units (k = 3), the tail
units left saturation with the pair fully switched at a 1.16 V common mode: the headroom at the slow_hot crossing
was -76 mV, and 15 mV at typical (OTA block bench, schematic). The pair is now four 8/2 um devices a side, drawn
ABBAABBA. With k = 3 that pair still kept only 5.9 mV at slow_hot, so k is 2.5, which keeps 29.9 mV at slow_hot and
113 mV at slow_cold with FAST high. The switched units sit one switch drop below the tail, and the bench takes the
smaller of the two margins. The cost of the smaller k is wake-up: 0.80 us at 5 mA and 0.86 us into 10 mA at
slow_cold (wake bench, schematic) against 0.72 us with k = 3, inside the 1.0 us of fast_wake_up.

Fast range: mirror
------------------

At 2.5 times the tail, the 5/4 um mirror would run out of saturation at light load, as its diode already needs
1.57 V at fast_hot. A mirror drawn three times wider (15/4 um) kept it saturated but tripled the mirror node's
capacitance and cost 6 degrees at fast_hot and 0.1 mA with FAST low (stability bench, schematic). The mirror is
10/2 um a side, the first mirror's gate area at four times its W/L, which keeps both the saturation and the mirror
pole. It also removes most of the first mirror's light-load offset. With the 5/4 um mirror the output sat 13 to 14 mV
high at 0.1 mA and fast_hot, because the mirror's output device was close to the edge of saturation, and
output_error read 19.5 mV there (extracted). With the 10/2 um mirror it reads 6.1 mV, and output_error_high 7.0 mV
(sign-off run of 20:41 UTC, extracted).

Fast range: the zero follows the crossover
------------------------------------------

The beta multiplier makes gm1 Rz a constant over the corners, but FAST changes gm1 alone. With the 32/2 um pair and
the larger tail, gm1 is about 256 uS at typical, so gm1 Rz reaches 2.4. Above the Rz zero the loop gain then
flattens above 0 dB, and at 10 mA the crossover ran out to 27 MHz, near the gate node's pole, with 38 degrees of
margin (stability bench, schematic). A transmission gate across three of Rz's five segments (a 10/0.5 um NMOS on
FASTI and a 20/0.5 um PMOS on FASTB) lowers Rz to about 3.8 kOhm with FAST high, so the zero moves up with the
crossover. The margin over 1, 3 and 10 mA is then at least 66 degrees, and at 0.1 and 0.3 mA with FAST high at
least 40 degrees. The switch's terminals are both Rz nodes near the Cc plate, away from GATE, and with FAST low its
junctions add little there: the margin at fast_hot and 0.1 mA is 54.9 degrees (schematic).

Fast range on the extracted core
--------------------------------

The drawn core grew from 81.6 x 214.2 um to 94.7 x 251.4 um with the fast range's devices, and its wiring
capacitance from 1195 to 1399 fF. The extraction adds about 0.08 us to the fast wake-up at slow_cold: 0.878 us
at 5 mA and 0.938 us into 10 mA, against 0.80 and 0.86 us on the schematic. fast_heavy_wake is the fast range's
tightest row, 6% inside its 1.0 us. With FAST high the current limit's peak at a short rises from 24.0 to 27.9 mA
at fast_cold (25.9 mA on the schematic), because the limit's mirror, four times the normal tail, is only 1.6
times the fast one and the comparator must switch further to hold the gate. Both figures come from the sign-off
run of 20:41 UTC.

The OTA block bench's operating point at slow_cold
--------------------------------------------------

With the 32/2 um pair, the OTA block bench's operating point at slow_cold failed gmin and source stepping even with
the servo hints, and the transient operating point left the 1 F servo filters at 0 V, so every servo read about
1.7 V off its target and the bench stopped. A shunt of 10 GOhm from every node to ground (option rshunt) lets it
converge directly at every sign-off corner and every range crossing in both FAST states. 1 TOhm was enough at the
sign-off corners but not at the slow_cold_bcs crossing. The shunt draws 0.1 nA per volt, far below any current
the bench measures, and moved the headroom at slow_hot by 0.3 mV.

Macro and the largest MIM
-------------------------

The top cell rapldo was planned with its 200 pF output capacitor in four cap_cmim plates of 182.6 um. The kit's DRC
deck allows at most 5625 um2 for one MIM (MIM.g), and a single 182.6 um plate from the kit's PCell is flagged
there. The capacitor cell rapldo_cout (layout/rapldo_cout.py) now holds 24 plates of 88.13 x 63 um in four rows of
six, 0.6 um apart (MIM.b), so their Metal5 bottom plates (VSS) merge into one sheet. One TopMetal1 sheet over all
of them joins the top plates (VOUT). With the model's area and edge terms the 24 plates give 200.17 pF, the value
of the four planned plates within 0.01%. The whole-regulator benches see the same capacitance. With the 24 plates
and the core of the datasheet's run, the wake bench gave 0.8982 us at typical and the stability bench a phase
margin of 60.52 degrees, the datasheet's figures to their last digit (extracted core, schematic capacitor).

.. image:: rapldo_layout.png
   :alt: macro with the output capacitor at the left and the core at the right

The capacitor is placed at the core's left (layout/rapldo.py), so the core's right edge with VIN and VOUT and its
top edge with the control pins both stay on the macro's boundary. A channel 7.9 um high runs above the core. It
holds the VOUT strap from a riser at the right edge into the capacitor's sheet and, along the top edge, the VSS
strap that continues the capacitor's own strap over the core's two VSS spines, each joined to it by a via stack.
The control spines are carried up under both straps to the top edge. The script reads the core's pins from its GDS
and sizes the channel from the core's height, so a core with other pin positions needs no edit here as long as VIN
and VOUT stay at its right edge with VOUT the upper one.

.. list-table:: Straps of the 30 mA paths, rated at 105 C by the kit's current-density table
   :header-rows: 1

   * - Path
     - Drawn as
     - Rating
   * - VOUT, riser and strap to the capacitor
     - TopMetal1, 3.0 um
     - 45 mA
   * - VIN, from the core's pin to the edge
     - TopMetal1, 3.0 um
     - 45 mA
   * - VSS, strap above the capacitor and to the core
     - TopMetal1, 3.0 um
     - 45 mA
   * - VSS, strap to the bottom plates
     - 632 TopVia1
     - 885 mA

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Length along the edge
   * - VIN
     - TopMetal1
     - right
     - 3.0 um
   * - VOUT
     - TopMetal1
     - right, above VIN
     - 8.9 um
   * - VSS
     - TopMetal1
     - top, over the capacitor
     - 533 um
   * - EN, FAST, VREF, FB
     - Metal3
     - top, as on the core
     - 0.3 um

The macro measures 632.7 x 259.3 um, 164,054 um2 (figure rapldo.area_um2 of the rapldo_macro run of 22:41 UTC), of
which 133,253 um2 is MIM and 23,808 um2 the core. Its wiring capacitance is 1615 fF against the core's 1406 fF.
Most of the difference is TopMetal1 over Metal5 beside the plates, on VOUT and VSS. On the extracted macro the
wake-up at 1 mA is 0.898, 1.445 and 0.593 us at typical, slow_cold and fast_hot (row macro_wake_up), within 1 ns of
the core's configuration with the schematic capacitor. The macro's LEF is written by layout/lef.tcl as the core's
is, and the same run checks it. To redraw the picture, run this:

.. code-block:: sh

   python3 doc/layout_picture.py build/gds/rapldo.gds --output doc/rapldo_layout.png --width 800

Model parameter files against a fresh run
-----------------------------------------

The committed parameter files (model/params) were first compared with the model bench's fresh files by signoff's
rebuilt check. In the first whole run (`signoff run signoff/rapldo.toml`, started 22:47 UTC) that check ran before
the benches and found no fresh file, because every run empties its folder first. The model bench now compares its
file with the committed one itself and prints the number of lines that differ, which the row
model_params_committed holds to 0 at every corner. A missing committed file stops the bench. The same run showed
that the files had moved with the core's new pins and the 24 capacitor plates (t_bias 179.44 to 179.45 ns, the
output capacitance by 0.002%), so they were copied again with `make model_params`.

Model on the distribution's simulators
--------------------------------------

The model built and ran in Icarus Verilog 13.0 and Verilator 5.046, but a chip team's distribution may ship older
releases. Icarus Verilog 12.0 stopped at the parameter reader, because it can neither read a line into a string
with $fgets nor take a continue statement. The line is now read into a vector and copied into a string, and the
comment and blank lines are skipped by an if. Verilator 5.032 flagged every blocking assignment of the model's
step loop (BLKSEQ, fatal under -Wall), because it takes a loop with timing controls for clocked logic, and its
build crashed at the first disable fork, which ended the idle stride's wait. The loop now waits on a stride tick
from a free-running always block, and BLKSEQ is turned off around the loop. `make model` and `make
model_benchmark` ran with both pairs of releases (table in the datasheet, Real-number model).

Output noise
------------

The noise bench runs .noise at 1 mA in both FAST states with the sparse solver, because KLU gives wrong .noise
results. ngspice writes each element's total spectrum and its sources, and its own integrated summary of one
element was seen to exceed the whole output's, so tools/noise.py integrates each element's total spectrum over
10 Hz to 100 kHz (a power law between points) and stops unless the elements add up to the output's own spectrum
within 1%. The rows hold the core's devices alone, without the bench's 10 kOhm VREF resistor and the load. The
input pair gives about 60 to 65% of the core's noise and the OTA mirror most of the rest, so the noise is the
OTA's, mostly flicker noise below a few kHz. A run outside the rows before the fast range, with the 16/2 um pair
and the bench's VREF resistor, gave 19.3 uV. The rppd segments do make noise in .noise, but well under 0.1% of
the total.

Open points
-----------

These were seen in the runs above and are not failures of a row yet.

- The output overshoots when a short is released, to 1357 mV at fast_hot at the four corners (overload bench, extracted)
  and 1444 mV at the slow_hot crossing (schematic), for a few tens of ns. No row holds it.
- The hold's early action on a fast ramp depends on capacitive division at READYB and READY, so the wire load of
  those two nets and of ENIB must stay small in any layout change (power_up_internal_current moved by tens of uA
  with a few fF on these nets).
- The current limit's mirror gives four times the OTA's normal tail and 1.6 times its fast tail. With FAST high a
  short draws up to 27.9 mA at fast_cold against 24.0 mA with FAST low (extracted), 2.1 mA inside short_circuit's
  30 mA. A wider limit mirror would take that back, at the cost of a faster limit loop that would need its own
  stability check.
- The stability bench's and the supply-rejection bench's operating points at slow_cold fall back to ngspice's
  transient operating point, in both FAST states (the sign-off run of 20:41 UTC notes both benches). Each still
  passes the checks on NBIAS and VOUT.
- The output bleed carries about 28 uA at typical rather than 25 uA, because its drains sit at 1.2 V and the
  unit diode at 0.69 V. The quiescent current is 66.9 uA (extracted) against the 70 uA limit. Rb in seven 7 um
  segments is 3% above the single 49 um resistor of the first cut, which lowered it from 60.2 uA.
- The pass device's simulated leakage at fast_hot is 14 nA, and the shutdown current 0.012 uA (extracted). Neither
  the device model nor the capacitance-only extraction has the n-well to substrate diode, so the well leakage of
  the pass array is missing from both.
