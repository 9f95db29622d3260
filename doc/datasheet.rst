rapldo datasheet
================

rapldo is a capacitor-less 1.2 V low-dropout regulator for an always-on domain that is switched on and off many
times a second. It is delivered as hard IP on IHP SG13G2 and turns a 2.7 to 3.3 V input into 1.2 V for loads of
0.1 to 2 mA. Its main figure is wake-up: the rail is within 2% of its final value 1.45 us or less after EN rises,
at every corner from -40 to 105 C, against a limit of 3 us. With the FAST pin high it carries 1 to 10 mA and wakes
within 0.94 us.

The regulator is a Miller-compensated two-stage loop. A constant-gm bias feeds a five-transistor OTA, which
compares VREF with FB and drives the gate of a 400/0.5 um PMOS pass device. A 5.7 pF Miller capacitor with a
9.4 kOhm nulling resistor runs from the output to that gate, and a 200 pF MIM capacitor, placed beside the drawn
core, holds the output. A hold keeps the gate at VIN from the first volt of VIN until the bias reports ready, so
that EN can be tied to VIN and the rail rises monotonically at any supply ramp. EN passes through a buffer, so it
switches the regulator fully at CMOS levels, and a current limit holds a lasting short of the output below 30 mA.
FAST switches six more bias units into the OTA's tail and shorts part of the nulling resistor, so the gate slews
2.5 times faster and the Miller zero follows the higher crossover.

Sources of the figures
----------------------

Every figure below names its source:

- extracted: the drawn core (layout/rapldo_core.py), extracted with capacitance only, with the schematic's
  200 pF output capacitor. The row macro_wake_up runs on the extracted macro (layout/rapldo.py), the core and the
  drawn output capacitor together.
- schematic: a block bench that loads one block's netlist alone. The layout is drawn only for the whole core, so
  these rows stay on the schematic.
- model: the real-number SystemVerilog model, with parameters from block runs of the extracted core at the same
  corner.

Unless stated otherwise, the figures come from `signoff run signoff/rapldo.toml`, run on 2026-12-25 (started
at 23:11 UTC), which ended in SIGNOFF PASS. The figures of the drawn core alone come from
`signoff run signoff/rapldo_core.toml`, and those of the macro from `signoff run signoff/rapldo_macro.toml`, both
run just before it (finished at 23:10 UTC), which also ended in SIGNOFF PASS. The row tables were written by
tools/results_table.py from the spec/values.csv of those runs, and the curves were drawn by
`make datasheet_plots` (tools/plot_datasheet.py) from the traces of the first of them. In the tables each corner's
cell holds the worst of its values, in the row's unit.

The corners are the following:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VIN
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 3.0 V
     - 27 C
     - typ
   * - slow_cold
     - ss
     - 2.7 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 3.3 V
     - 105 C
     - bcs
   * - fast_cold (the project's own)
     - ff
     - 3.3 V
     - -40 C
     - wcs

fast_cold is a crossing of the specification's ranges at which the bias-ready detector once stopped the
regulator in some mismatch samples, so it is kept as a corner of every row.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 2.7 to 3.3 V
     - input and analog supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - EN
     - input
     - CMOS, VIN domain: high at 0.7 VIN or more, low at 0.3 VIN or less
     - high enables the regulator. Low stops the bias, pulls the gate to VIN and the output to 0 V. May be tied to
       VIN.
   * - FAST
     - input
     - CMOS, VIN domain, as EN
     - high selects the fast range (1 to 10 mA) with 2.5 times the OTA's tail current. Low is the
       specification's range. May be switched while the regulator runs.
   * - VREF
     - input
     - 1.200 V
     - reference, from the chip
   * - FB
     - input
     - VOUT
     - feedback sense, tied to VOUT at the load
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 0.1 to 2 mA (1 to 10 mA with FAST high). The current limit holds a lasting short below
       30 mA, not the first tens of ns of every short (Limits of use).

The layers and places of the pins are given under Layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Input voltage VIN
     - 2.7 to 3.3 V
   * - Temperature
     - -40 to 105 C
   * - Load current
     - 0.1 to 2 mA with FAST low, 1 to 10 mA with FAST high
   * - Reference VREF
     - 1.200 V (every bench feeds it through 10 kOhm)
   * - Output capacitor
     - 200 pF in 24 cap_cmim plates of 88.13 x 63 um, drawn as the cell rapldo_cout beside the core in the macro
       rapldo

Normal operation
----------------

The table holds every row of the specification at each corner that it names ("not specified" where the row is
not held).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Worst corner
     - Netlist
   * - function_typical
     - at most 40 mV
     - 1.46
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - function
     - at most 40 mV
     - 1.46
     - 1.09
     - 2.25
     - 1.12
     - fast_hot
     - extracted
   * - output_error
     - at most 40 mV
     - 5.299
     - 4.798
     - 6.3
     - not specified
     - fast_hot
     - extracted
   * - wake_up
     - at most 3 us
     - 0.8982
     - 1.445
     - 0.5933
     - 1.006
     - slow_cold
     - extracted
   * - bias_startup
     - at most 1 us
     - 0.091
     - 0.1447
     - 0.07433
     - 0.05426
     - slow_cold
     - extracted
   * - undershoot
     - at most 300 mV
     - 16.98
     - 17.91
     - 16.71
     - 15.21
     - slow_cold
     - extracted
   * - undershoot_stretch
     - at most 150 mV, stretch
     - 16.98
     - 17.91
     - 16.71
     - 15.21
     - slow_cold
     - extracted
   * - phase_margin
     - at least 45 deg
     - 60.53
     - 65.68
     - 55.23
     - 66.42
     - fast_hot
     - extracted
   * - psrr_100k
     - at least 25 dB
     - 31
     - 29.02
     - 32.83
     - 30.1
     - slow_cold
     - extracted
   * - psrr_dc_stretch
     - at least 50 dB, stretch
     - 110.5
     - 87.5
     - 96.41
     - 85.96
     - fast_cold
     - extracted
   * - quiescent
     - at most 70 uA
     - 66.91
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - shutdown
     - at most 2 uA
     - not specified
     - not specified
     - 0.0134
     - not specified
     - fast_hot
     - extracted
   * - model_agreement
     - at most 15 %
     - 2.26
     - not specified
     - not specified
     - not specified
     - typical
     - extracted

The quiescent current is measured at typical only and the shutdown current at fast_hot only, as the
specification's rows name them. The quiescent current is 61.7 uA at 0.1 mA and 66.9 uA at 2 mA of load, which
includes the current limit's comparator and its sense branch. Every row of the specification runs with FAST low.

.. image:: datasheet_wake.png
   :alt: wake-up at the four corners with the 2% band

The wake bench enables the regulator at 2 us into a 1.2 kOhm load. The lower panel shows the 2% band around each
corner's final value and the moment the output enters it for the last time. Most of the wake-up is the gate's
slew: the input pair is fully switched, so the gate falls at I_tail/(Cc + C_gate) until the pass device conducts,
and the output then rises at about I_tail/Cc until the loop takes over.

.. image:: datasheet_loop.png
   :alt: loop gain and phase at 0.1 and 2 mA, typical corner

The loop gain is measured with a Tian probe between the output and FB (stability bench). The light load sets the
least phase margin, because the output pole moves down with the pass device's gm.

.. image:: datasheet_psrr.png
   :alt: supply rejection against frequency at 1 mA

.. image:: datasheet_loadstep.png
   :alt: 0.1 to 1 mA load step with a 1 us edge

Output noise
~~~~~~~~~~~~

The noise bench runs a .noise analysis at 1 mA and typical in both FAST states, and its post script
(tools/noise.py) integrates each device's spectrum from 10 Hz to 100 kHz. The rows below count the core's
devices alone. The reference's own noise, including the bench's 10 kOhm VREF resistor, reaches the output with a
gain of one below the loop's crossover and adds to these figures. About 60 to 65% of the core's noise comes from
the input pair and most of the rest from the OTA mirror, mostly as flicker noise.

.. list-table::
   :header-rows: 1

   * - Output noise, 1 mA, typical (extracted)
     - FAST low
     - FAST high
   * - Integrated, 10 Hz to 100 kHz
     - 14.9 uV
     - 15.4 uV
   * - Density at 1 kHz
     - 144 nV/rtHz
     - 153 nV/rtHz
   * - Density at 100 kHz
     - 21.5 nV/rtHz
     - 18.8 nV/rtHz

The rows output_noise, output_noise_density_1k and output_noise_density_100k hold these figures to 25 uV,
250 nV/rtHz and 50 nV/rtHz (Own rows).

Power-up
--------

EN may be tied to VIN. From the first volt of VIN until the bias reports ready, a 36/0.5 um PMOS holds the gate at
VIN, so the pass device stays off and the output stays near 0 V (at most 40 mV) while VIN ramps. READY comes up
at 2.08 to 2.30 V of VIN (bias block bench, schematic), and the loop then brings the output up once, without a dip.
The powerup bench ramps VIN from 0 V in 0.5, 5 and 200 us with EN tied to VIN and 1 mA of load.

.. image:: datasheet_power_up.png
   :alt: output against the rising input at three ramps, typical and fast_hot

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Worst corner
     - Netlist
   * - power_up_peak
     - at most 1320 mV
     - 1232
     - 1234
     - 1235
     - 1234
     - fast_hot
     - extracted
   * - power_up_peak_ramps
     - at most 1320 mV
     - 1226
     - 1201
     - 1224
     - 1231
     - fast_cold
     - extracted
   * - power_up_dip
     - at most 50 mV
     - 0
     - 0
     - 0
     - 0
     - typical
     - extracted
   * - power_up_internal_current
     - at most 200 uA
     - 70.83
     - 67.54
     - 117.4
     - 143.4
     - fast_cold
     - extracted

power_up_dip is the largest fall of the output below its running peak (capped at 1.176 V) between its first
passage of 0.3 V and its last entry into the 2% band. power_up_internal_current is the largest input current less
the load's while READY is low. It is set by the charge of the gate node and of the core's own capacitances on the
0.5 us ramp.

When VIN falls with EN tied to it, the regulation holds until READY falls and the hold takes the gate. The
brownout bench of the crossings configuration (``signoff sim crossings/rapldo_crossings.toml brownout``, run on
2026-12-25, extracted) lowers VIN from the corner's supply to 1.5 V in 200 us with 1 mA of load:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Worst corner
     - Netlist
   * - brownout_ready
     - at most 2.6 V
     - 2.067
     - 2.114
     - 2.063
     - 1.87
     - slow_cold
     - extracted
   * - brownout_dropout
     - at most 2.6 V
     - 2.067
     - 2.113
     - 2.064
     - 1.87
     - slow_cold
     - extracted

The output leaves its 2% band where READY falls, 0.59 V or more below the lowest input.

EN levels and the current limit
-------------------------------

EN drives a buffer whose first stage has long devices, so every switch sees full rails whenever EN is at 0.7 VIN
or more, or at 0.3 VIN or less. The enable_levels bench compares the output with EN at 0.7 VIN against EN at
VIN at 0.1 and 1 mA, and measures the input current with EN at 0.3 VIN.

The current limit compares the voltage that a 1/400 copy of the pass device develops across 22.6 kOhm with VREF,
and pulls the gate toward VIN above it. The overload bench runs in both FAST states. It loads the output with
14 mA, a 1 mA resistor and a 13 mA sink that ramps on from 4 to 6 us and off from 10 to 12 us, so the load is back
at 1 mA when a 1 Ohm short to VSS closes with a 10 ns edge at 15 us. The short lasts 10 us. Its input current
settles at 17.7 to 21.3 mA over the corners with FAST low and 19.2 to 24.2 mA with FAST high (i_short_settled_ma).
short_circuit holds the peak in its first few tens of ns, which is the peak of a short of a 1 mA load. With FAST
high the comparator must switch further to hold the gate against the larger tail, so that peak rises from 24.0 to
27.9 mA at fast_cold. A short that closes in 10 ns from 10 mA with FAST high fails 30 mA: its peak lies above 30 mA
for a few tens of ns before the limit takes the gate, and no row holds that case. A wake-up's inrush does not reach
the limit's onset, even into 10 mA with FAST high (row fast_heavy_inrush below).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Worst corner
     - Netlist
   * - en_high_level
     - at most 5 mV
     - 0
     - 0
     - 0.002
     - 0
     - fast_hot
     - extracted
   * - en_low_level
     - at most 2 uA
     - 0.1033
     - 0.02338
     - 0.2491
     - 0.2012
     - fast_hot
     - extracted
   * - heavy_load
     - at most 40 mV
     - 2.993
     - 3.53
     - 2.901
     - 2.422
     - slow_cold
     - extracted
   * - short_circuit
     - at most 30 mA
     - 25.12
     - 25.52
     - 24.74
     - 27.9
     - fast_cold
     - extracted
   * - short_recovery
     - at most 3 us
     - 0.0899
     - 0.1646
     - 0.0937
     - 0.193
     - fast_cold
     - extracted

Fast range
----------

FAST high selects a second load range, 1 to 10 mA. It closes a 40/0.5 um NMOS that joins six more bias units to
the OTA's tail, which then carries 2.5 times its normal current (46.7 against 19.0 uA at typical, model bench
block runs, extracted). The units keep their gates on NBIAS and are switched in their drains, so a FAST edge
takes no charge from the bias. The gate slews 2.5 times faster and gm1 rises by about 1.8 times. A transmission
gate shorts three of Rz's five segments at the same time (4.25 against 9.26 kOhm at typical), so the Miller zero
moves up with the crossover and the loop keeps its margin up to 10 mA. FAST takes the same CMOS levels as EN
through a buffer of its own, and draws nothing while it rests at either rail.

The fast range's rows are the project's own, and each runs with FAST high in the benches of the specification's
rows: the regulation bench over 0.1, 1 and 10 mA with 30 mismatch samples, the wake bench into 240 Ohm (5 mA)
and 120 Ohm (10 mA), the stability bench at 0.1, 0.3, 1, 3 and 10 mA, the supply-rejection bench at 5 mA, the
load-step bench from 1 to 10 mA and back to 0.1 mA with 1 us edges, and the quiescent bench. fast_heavy_inrush
shows that the wake-up into 10 mA draws less than the 14 mA at which heavy_load holds the output, so the current
limit does not act during it. The mode_change bench toggles FAST with 10 ns edges at 1 and 2 mA, and then holds
it at 0.7 VIN at 5 mA.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Worst corner
     - Netlist
   * - fast_output_error
     - at most 40 mV
     - 6.512
     - 5.592
     - 11.06
     - 5.546
     - fast_hot
     - extracted
   * - fast_wake_up
     - at most 1 us
     - 0.5506
     - 0.8783
     - 0.386
     - 0.5317
     - slow_cold
     - extracted
   * - fast_heavy_wake
     - at most 1 us
     - 0.595
     - 0.9383
     - 0.4198
     - 0.5819
     - slow_cold
     - extracted
   * - fast_heavy_inrush
     - at most 14 mA
     - 10.11
     - 10.07
     - 10.15
     - 10.09
     - fast_hot
     - extracted
   * - fast_phase_margin
     - at least 45 deg
     - 73.12
     - 80.08
     - 66.41
     - 78.05
     - fast_hot
     - extracted
   * - fast_light_load_margin
     - at least 30 deg
     - 41.65
     - 46.52
     - 40.18
     - 45.87
     - fast_hot
     - extracted
   * - fast_psrr_100k
     - at least 30 dB
     - 35.8
     - 33.8
     - 37.56
     - 34.9
     - slow_cold
     - extracted
   * - fast_undershoot
     - at most 150 mV
     - 28.84
     - 31.11
     - 28.32
     - 26.75
     - slow_cold
     - extracted
   * - fast_release
     - at most 1320 mV
     - 1264
     - 1268
     - 1265
     - 1260
     - slow_cold
     - extracted
   * - fast_quiescent
     - at most 150 uA
     - 95.12
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - mode_change
     - at most 40 mV
     - 13.37
     - 9.81
     - 15.71
     - 15.71
     - fast_hot
     - extracted
   * - fast_high_level
     - at most 5 mV
     - 0
     - 0
     - 0
     - 0
     - typical
     - extracted
   * - fast_model_agreement
     - at most 15 %
     - 1.59
     - not specified
     - not specified
     - not specified
     - typical
     - extracted

The least margin is fast_heavy_wake at slow_cold, 0.94 us against 1.0 us. The light-load margin with FAST high
(0.1 and 0.3 mA) is held to 30 degrees rather than 45, because the chip may leave FAST high while its load falls
before it takes FAST low.

.. image:: datasheet_fast_wake.png
   :alt: wake-up with FAST low at 1 mA and FAST high at 5 mA, typical and slow_cold

.. image:: datasheet_fast_loop.png
   :alt: loop gain with FAST high at 1 and 10 mA, typical

.. image:: datasheet_mode_change.png
   :alt: FAST toggled at 1 and 2 mA, typical

The output moves by at most 15.7 mV from 1.2 V around the FAST edges (fast_hot), against 40 mV.

Shutdown
--------

With EN low the bias stops, the gate is pulled to VIN and a long NMOS pulls the output to 0 V. The input current
is then 0.013 uA at fast_hot (extracted). Neither the device model nor the capacitance-only extraction has the
n-well to substrate diode, so the well leakage of the pass array is not in this figure.

Limits of use
-------------

- The output cannot sink current. A bleed of five bias units always draws current from VOUT while the regulator
  is enabled, 19.6 uA at slow_cold, 26.7 uA at typical and 37.0 uA at fast_hot (model bench block runs,
  extracted). A load that feeds current into VOUT beyond the bleed will raise the output.
- The rows are held from 0.1 mA up. The bleed keeps the pass device in conduction below that load, but no bench
  runs the regulator below 0.1 mA, so operation there is not covered.
- The regulator has no reference of its own. Every wake-up figure assumes that VREF is at 1.2 V when EN rises.
- Supply ramps from 0.5 to 200 us are covered by the powerup bench. Faster ramps are not.
- When a short is released, the output overshoots for a few tens of ns while the loop takes the gate back from
  the limit: up to 1.35 V with FAST low and 1.37 V with FAST high at fast_hot (overload bench of the run above,
  vout_release_max_mv) and 1.44 V at the slow_hot crossing (schematic, before the fast range). No row holds this.
- The limit lets a short draw up to 24 mA indefinitely (extracted, FAST high at fast_hot), about 80 mW in the pass
  device at 3.3 V. The pass path is drawn for 30 mA at 105 C.
- A short that closes in 10 ns from 10 mA with FAST high draws above 30 mA for a few tens of ns before the limit
  takes the gate. short_circuit shorts a 1 mA load only, and no row holds this case.
- FAST may be switched while the regulator runs (row mode_change). Take the load below 2 mA before FAST goes
  low, because the specification's range ends there.

Own rows
--------

These rows are added to the specification's by the project, besides the power-up, EN and current-limit rows
above. The block rows load one block alone and are judged on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Worst corner
     - Netlist
   * - model_wake_up
     - at most 3 us
     - 0.9185
     - 1.475
     - 0.6044
     - 1.032
     - slow_cold
     - extracted
   * - model_simulators
     - at most 0.01 ns
     - 0
     - 0
     - 0
     - 0
     - typical
     - extracted
   * - output_error_high
     - at most 40 mV
     - 5.998
     - 5.678
     - 6.773
     - not specified
     - fast_hot
     - extracted
   * - output_error_low
     - at most 40 mV
     - 4
     - 4.353
     - 3.583
     - not specified
     - slow_cold
     - extracted
   * - output_error_fast_cold
     - at most 40 mV
     - not specified
     - not specified
     - not specified
     - 4.869
     - fast_cold
     - extracted
   * - output_noise
     - at most 25 uV
     - 15.44
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - output_noise_density_1k
     - at most 250 nV/rtHz
     - 153.4
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - output_noise_density_100k
     - at most 50 nV/rtHz
     - 21.47
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - model_agreement_100ua
     - at most 15 %
     - 3.48
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - model_agreement_2ma
     - at most 15 %
     - 2.17
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - model_params_committed
     - at most 0 lines
     - 0
     - 0
     - 0
     - 0
     - typical
     - extracted
   * - bias_block_startup
     - at most 0.4 us
     - 0.04067
     - 0.06617
     - 0.03202
     - 0.02305
     - slow_cold
     - schematic
   * - bias_block_supply_ramp
     - at least 2 uA
     - 4.793
     - 3.415
     - 6.772
     - 3.769
     - slow_cold
     - schematic
   * - bias_block_ready
     - at most 0.4 us
     - 0.1348
     - 0.2263
     - 0.1046
     - 0.0757
     - slow_cold
     - schematic
   * - bias_block_ready_supply
     - at most 2.6 V
     - 2.299
     - 2.288
     - 2.279
     - 2.079
     - typical
     - schematic
   * - bias_block_off
     - at most 0.1 uA
     - 7.45e-05
     - 6.018e-05
     - 0.00063
     - 6.599e-05
     - fast_hot
     - schematic
   * - ota_block_gain
     - at least 40 dB
     - 46.43
     - 46.23
     - 45.74
     - 47.17
     - fast_hot
     - schematic
   * - ota_block_headroom
     - at least 0 mV
     - 116.1
     - 113.3
     - 105.8
     - 187.2
     - fast_hot
     - schematic
   * - output_stage_block_leakage
     - at most 1 uA
     - 4.69e-05
     - 1.208e-08
     - 0.01489
     - 0.0003825
     - fast_hot
     - schematic

The drawn core's own configuration (rapldo_core run) holds its wake-up on the extracted core:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Worst corner
     - Netlist
   * - core_wake_up
     - at most 3 us
     - 0.8982
     - 1.445
     - 0.5933
     - slow_cold
     - extracted

It also holds three rows that the project's rule script (tools/layout_rules.py) measures on the drawn GDS, the
same at every corner: lu_b_margin 4.30 um (at least 0), wide_space_margin 0.02 um (at least 0) and
pass_path_capacity 32.0 mA (at least 30), the least current that the pass device's VIN and VOUT paths carry at
105 C by the kit's current-density table.

The macro's configuration (rapldo_macro run) holds the wake-up at 1 mA on the extracted macro, core and drawn output
capacitor together:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Worst corner
     - Netlist
   * - macro_wake_up
     - at most 3 us
     - 0.8984
     - 1.445
     - 0.5934
     - slow_cold
     - extracted

Real-number model
-----------------

model/rapldo.sv models the top cell for chip-level simulation. VIN, VREF and VOUT are real voltages, EN and FAST
are logic inputs and the load current is a real input. The model integrates its node equations by forward Euler
on a 200 ps grid in one always block, so Icarus Verilog and Verilator step through the same trace. With EN low it
takes 5 ns steps, and once the states have settled it waits for an input to change. It covers
the enable and the bias start-up delay, the gate's slew at I_tail/(Cc + C_gate) while the input pair is fully
switched, the loop's crossover (gm1/Cc), output pole and Miller zero at the present load, and supply rejection
from VIN to VOUT. FAST selects the fast range's tail current, gm1 and Rz. The pass device's current follows five
points measured at 0.1, 1, 2, 5 and 10 mA with their gm and output conductance.

A parameter file for each corner is kept in model/params (typical, slow_cold, fast_hot and fast_cold). You
build and run the model in both simulators with `make model`, which needs neither the PDK nor ngspice nor Python,
and writes its traces under build/model. `CORNER=slow_cold` selects another file.

.. code-block:: sh

   make model CORNER=typical
   vvp -n build/model/rapldo_tb.vvp +params=model/params/typical.txt +trace=wake.txt +vin=3.0
   build/model/verilator/rapldo_tb +params=model/params/typical.txt +trace=wake.txt +fast=1 +rload=240

The model stops with a message if the file is missing, or if a value is missing, unknown, repeated, not a number,
not finite or outside its physical range (a capacitance given in pF, for example). The testbench model/rapldo_tb.sv
takes the settings below and writes a trace that tools/wakeup.py reads.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - `+vin`, `+vref`
     - 3.0 V, 1.2 V
     - input and reference voltage
   * - `+rload`, `+iload`
     - 1.2 kOhm, 0 A
     - load resistor (0 for none) and load current (negative when pushed into VOUT)
   * - `+fast`
     - 0
     - FAST level (x or z to test the check below)
   * - `+t_enable`, `+t_disable`, `+t_toggle`, `+en_high`
     - 2 us, none, none, 1
     - EN rises, falls, toggles at this period, and the level it takes when high (x or z)
   * - `+vin_step`, `+t_vin_step`, `+t_vin_ramp`
     - none
     - VIN step, and a ramp from 0 V up, hold and down, each over `+t_vin_ramp`
   * - `+t_stop`, `+t_sample`
     - 10 us, 1 ns
     - run length and trace interval

The model bench (tools/model_bench.py) writes the parameter file at each corner from block runs of the extracted
core. It brings the core's gate node out, holds it and the output with sources, and reads the tail current, gm1
and the Miller branch with FAST low and with FAST high, the gate and output capacitances, the pass device at five
loads, the bias delay and the closed loop's supply path at 100 kHz. It also reads the pull-down's resistance
from the discharge time with EN low, the READY levels of VIN on a 10 us ramp, the resistance from VIN to VOUT with
VREF at VIN (dropout) and the drain diode's current pair 0.5 and 0.6 V above VIN. The bias delay, counted from EN, is the
moment from which a step of the final tail current would deliver the charge that the real tail delivers after
READY, so the bias current's overshoot after READY is counted too. The bench then
runs the model's wake-up in both simulators and the transistors' wake-up on the same corner, at 1 mA with FAST
low, at 5 mA with FAST high, and at 0.1 and 2 mA with FAST low. It writes the parameter file to
params/CORNER.txt in its run folder. The sign-off compares that file with model/params byte for byte, so a
circuit change that moves a parameter fails until `make model_params` has copied the fresh files of the last
sign-off run into model/params. The parameters below are those of the run named above.

.. list-table::
   :header-rows: 1

   * - Parameter (block runs, extracted)
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - Bias delay t_bias
     - 179 ns
     - 315 ns
     - 134 ns
     - 60 ns
   * - Tail current i_tail, FAST low
     - 19.0 uA
     - 13.4 uA
     - 27.1 uA
     - 15.1 uA
   * - Tail current i_tail_fast, FAST high
     - 46.7 uA
     - 32.9 uA
     - 66.6 uA
     - 37.0 uA
   * - Input pair gm1, FAST low
     - 130.1 uS
     - 113.4 uS
     - 145.1 uS
     - 128.5 uS
   * - Input pair gm1, FAST high
     - 229.5 uS
     - 199.9 uS
     - 253.4 uS
     - 226.4 uS
   * - Miller capacitor Cc
     - 5.74 pF
     - 6.31 pF
     - 5.18 pF
     - 6.31 pF
   * - Nulling resistor Rz, FAST low
     - 9.26 kOhm
     - 10.09 kOhm
     - 8.46 kOhm
     - 10.08 kOhm
   * - Nulling resistor Rz, FAST high
     - 4.25 kOhm
     - 4.87 kOhm
     - 3.82 kOhm
     - 4.40 kOhm
   * - Gate capacitance C_gate
     - 0.673 pF
     - 0.667 pF
     - 0.680 pF
     - 0.692 pF
   * - Output capacitance
     - 200.8 pF
     - 220.8 pF
     - 180.9 pF
     - 220.8 pF
   * - Output bleed
     - 26.7 uA
     - 19.6 uA
     - 37.0 uA
     - 21.6 uA
   * - Supply rejection at 100 kHz
     - 31.0 dB
     - 29.0 dB
     - 32.8 dB
     - 30.1 dB

The wake-up times below were taken by tools/wakeup.py from the traces that the model bench left in the run's
folder at each corner. The two simulators give the same trace, so their wake-up times are equal at every corner.

   * - Parameter (block runs, extracted)
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - Bias delay t_bias
     - 179 ns
     - 315 ns
     - 134 ns
     - 60 ns
   * - Tail current i_tail, FAST low
     - 19.0 uA
     - 13.4 uA
     - 27.1 uA
     - 15.1 uA
   * - Tail current i_tail_fast, FAST high
     - 46.7 uA
     - 32.9 uA
     - 66.6 uA
     - 37.0 uA
   * - Input pair gm1, FAST low
     - 130.1 uS
     - 113.4 uS
     - 145.1 uS
     - 128.5 uS
   * - Input pair gm1, FAST high
     - 229.5 uS
     - 199.9 uS
     - 253.4 uS
     - 226.4 uS
   * - Miller capacitor Cc
     - 5.74 pF
     - 6.31 pF
     - 5.18 pF
     - 6.31 pF
   * - Nulling resistor Rz, FAST low
     - 9.26 kOhm
     - 10.09 kOhm
     - 8.46 kOhm
     - 10.08 kOhm
   * - Nulling resistor Rz, FAST high
     - 4.25 kOhm
     - 4.87 kOhm
     - 3.82 kOhm
     - 4.40 kOhm
   * - Gate capacitance C_gate
     - 0.673 pF
     - 0.667 pF
     - 0.680 pF
     - 0.692 pF
   * - Output capacitance
     - 200.8 pF
     - 220.8 pF
     - 180.9 pF
     - 220.8 pF
   * - Output bleed
     - 26.7 uA
     - 19.6 uA
     - 37.0 uA
     - 21.6 uA
   * - Supply rejection at 100 kHz
     - 31.0 dB
     - 29.0 dB
     - 32.8 dB
     - 30.1 dB
   * - Pull-down with EN low r_pull
     - 21.0 kOhm
     - 18.8 kOhm
     - 24.1 kOhm
     - 12.4 kOhm
   * - READY level of VIN, rising
     - 2.020 V
     - 2.441 V
     - 2.297 V
     - 2.141 V
   * - READY level of VIN, falling
     - 1.744 V
     - 1.753 V
     - 1.762 V
     - 1.469 V
   * - Pass device in dropout r_dropout
     - 58.3 Ohm
     - 64.6 Ohm
     - 55.6 Ohm
     - 44.4 Ohm
   * - Drain diode n Vt
     - 81.2 mV
     - 47.2 mV
     - 124.7 mV
     - 72.3 mV

   * - Wake-up
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - 1 mA, FAST low, transistors (extracted)
     - 0.898 us
     - 1.445 us
     - 0.593 us
     - 1.007 us
   * - 1 mA, FAST low, model in Icarus and in Verilator
     - 0.919 us
     - 1.475 us
     - 0.604 us
     - 1.032 us
   * - 5 mA, FAST high, transistors (extracted)
     - 0.551 us
     - 0.878 us
     - 0.386 us
     - 0.532 us
   * - 5 mA, FAST high, model in Icarus and in Verilator
     - 0.559 us
     - 0.893 us
     - 0.388 us
     - 0.543 us

The model is late at every corner and load, by 1.9 to 3.7% with FAST low (most at 0.1 mA) and by 0.5 to 2.1%
with FAST high. The rows model_agreement, model_agreement_100ua, model_agreement_2ma and fast_model_agreement hold
it to 15% at typical (2.26%, 3.48%, 2.17% and 1.59%).

.. image:: datasheet_model_wake.png
   :alt: model wake-up beside the transistors', typical corner

The model is checked by its own tests (tests/test_model.py) against closed forms in both ranges: the wake-up of a
slew followed by single-pole settling within 2%, half the slew time for twice the tail current, and the peak and
decay of a supply step. The 1 mA wake-up on the typical test parameters stays within 1% of the earlier fixed 10 ps
step. The tests also compare the behaviour outside the wake-up with the transistor figures that the model bench
prints at typical, which are the same in the run named above.

.. list-table::
   :header-rows: 1

   * - Behaviour, typical
     - Transistors (extracted)
     - Model
   * - VOUT to 10% of 1.2 V after EN falls, no load
     - 9.85 us
     - 9.71 us
   * - VIN at which VOUT crosses 0.6 V on a 10 us ramp, up and down
     - 2.156 V, 1.702 V
     - 2.150 V, 1.694 V
   * - Dropout with VIN and VREF at 2.3 V, 1 mA
     - 72.7 mV
     - 59.9 mV
   * - VOUT above VIN with 1 mA pushed in, EN high
     - 567 mV
     - 572 mV

The model gives no output while VIN is below the READY level, holds VOUT at or below VIN less the dropout, and
holds VOUT a diode above VIN when current is pushed in. Icarus stops the run when EN or FAST is X or Z. Verilator
is two-state, and the model is built with `--x-assign 0 --x-initial 0`, so X or Z on EN or FAST reads as 0 (EN
low, normal range). The dropout is matched at 1 mA only, and the pull-down is a resistor fitted to the discharge
time at the corner's VIN. The model does not cover the output error (its loop has no finite DC gain), EN or FAST
at levels between the rails, the current limit or noise.

`make model_benchmark` runs 1 ms with EN toggled every 10 us at 1 mA on the typical file and traces it every
10 ns. Its runs on 2026-12-25 gave the following speeds, in simulated time per second of wall-clock time on one
core of the build machine. The two simulators wrote identical traces.

.. list-table::
   :header-rows: 1

   * - Run (UTC)
     - Icarus Verilog
     - Verilator
   * - 22:44, Icarus Verilog 13.0 and Verilator 5.046
     - 95.6 us/s
     - 3,822 us/s
   * - 22:43, Icarus Verilog 12.0 and Verilator 5.032 (the distribution's)
     - 88.4 us/s
     - 3,337 us/s

The earlier model, with a fixed 10 ps step, ran 1.4 us/s in Icarus and 64 us/s in Verilator on the same kind of
run (Design review of the plan, section Runs outside the rows, and a review of the drawn core).

Layout
------

.. image:: rapldo_core_layout.png
   :alt: drawn core

The drawn core measures 94.7 x 251.4 um, 23,808 um2 (figure rapldo_core.area_um2 of the rapldo_core run). It
passes the PDK's DRC deck and LVS. The 200 pF output capacitor is not part of this area. The layout is described
in the README.

For place and route, `make lef` writes the abstract build/lef/rapldo_core.lef with Magic from the GDS. The macro is
a block of 94.700 x 251.400 um with its origin at the lower left corner, where a prBoundary box (189/4) also marks
the outline in the GDS. The n-well and several metals reach that outline, so a neighbouring block must keep the
PDK's spacing rules from it. VIN and VOUT are 3 um wide TopMetal1 pins at the right edge. By the PDK's current
densities for 105 C (15 mA/um) each carries 45 mA, above the 30 mA that the current limit allows a lasting short.
EN, FAST, VREF, FB and VSS are 0.3 x 1.0 um Metal3 pins at the top edge, under the VIN plate on Metal4, so you
reach them on Metal3 from outside the outline. VSS has two of them, one between FAST and the bias nets and one
between FB and VREF. VREF and FB have USE ANALOG in the LEF. Route them as analog nets, without buffers, and keep
VREF away from switching wires.

Every layer up to TopMetal1 is obstruction outside the pins. TopMetal2 is obstructed only over the Miller capacitor
(the lower left 62.8 x 65.2 um), whose top plate is on the gate's side of the nulling resistor. Route no
TopMetal2 and place no fill there. A TopMetal2.nofill shape (134/23) over the capacitor keeps the PDK's fill out
and is what Magic writes as that obstruction. TopMetal2 may run over the rest of the core.

The pin table below is written by `make lef_table` (tools/lef_pins.py) from the LEF. Rectangles are given from the
macro's lower left corner. The LEF was judged by the lef check of `signoff run signoff/rapldo_core.toml`, run on
2026-12-25 (finished at 22:25 UTC), which ended in SIGNOFF PASS.

.. include:: rapldo_core_pins.rst

Macro
~~~~~

.. image:: rapldo_layout.png
   :alt: drawn macro, output capacitor at the left and core at the right

The macro rapldo is the block that you place. It holds the core at its right and the output capacitor's cell
rapldo_cout at its left, 24 cap_cmim plates of 88.13 x 63 um in four rows of six, each under the PDK's largest MIM
(MIM.g). One TopMetal1 sheet joins the top plates on VOUT and the Metal5 bottom plates share VSS. 3 um TopMetal1
straps on VOUT and VSS join the capacitor to the core, each rated for 45 mA at 105 C. The macro measures
632.68 x 259.30 um, 164,054 um2 (figure rapldo.area_um2 of the rapldo_macro run named above), and `make lef` writes its abstract
build/lef/rapldo.lef the same way as the core's. VIN and VOUT are TopMetal1 pins at the right edge, VSS is a 3 um
TopMetal1 pin along the top edge, and EN, FAST, VREF and FB are the core's Metal3 pins carried up to the top edge.
TopMetal2 is obstructed over Cc as in the core, and may run over the capacitor. The same run judged DRC, LVS
against netlist/rapldo.spice, the extraction and the LEF of the whole macro, and the wake-up at 1 mA on the
extracted macro (row macro_wake_up).

.. include:: rapldo_pins.rst

Planted faults
--------------

The two sign-off runs apply five deliberate design slips to a copy of the project between them, and check that a
row catches each one. In the runs named above every one was caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
   * - missing_units_tie
     - a substrate tie strip left out of the bias units' row
     - lu_b_margin (rapldo_core run)
   * - one_segment_nulling_resistor
     - Rz taken as one rppd segment instead of five
     - phase_margin (32.9 deg at fast_hot in the fault run)
   * - single_tail_unit
     - the OTA tail mirrored from one bias unit instead of four
     - model_wake_up (4.65 us at slow_cold in the fault run)
   * - open_sense_drain
     - the current limit's sense device drawn and netlisted with its drain left open
     - short_circuit (44.8 to 92.4 mA over the corners in the fault run)
   * - fast_switch_drain_on_vss
     - the FAST tail switch drawn and netlisted with its drain on VSS instead of the tail
     - fast_wake_up (1.61 us at slow_cold in the fault run)
