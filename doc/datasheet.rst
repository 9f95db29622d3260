rapldo datasheet
================

rapldo is a capacitor-less 1.2 V low-dropout regulator for an always-on domain that is switched on and off many
times a second. It is delivered as hard IP on IHP SG13G2 and turns a 2.7 to 3.3 V input into 1.2 V for loads of
0.1 to 2 mA. Its main figure is wake-up: the rail is within 2% of its final value 1.48 us or less after EN rises,
at every corner from -40 to 105 C, against a limit of 3 us.

The regulator is a Miller-compensated two-stage loop. A constant-gm bias feeds a five-transistor OTA, which
compares VREF with FB and drives the gate of a 400/0.5 um PMOS pass device. A 5.7 pF Miller capacitor with a
9.4 kOhm nulling resistor runs from the output to that gate, and a 200 pF MIM capacitor, placed beside the drawn
core, holds the output. A hold keeps the gate at VIN from the first volt of VIN until the bias reports ready, so
that EN can be tied to VIN and the rail rises monotonically at any supply ramp. EN passes through a buffer, so it
switches the regulator fully at CMOS levels, and a current limit holds a short of the output below 30 mA.

Sources of the figures
----------------------

Every figure below names its source:

- extracted: the drawn core (layout/rapldo_core.py), extracted with capacitance only, with the schematic's
  200 pF output capacitor.
- schematic: a block bench that loads one block's netlist alone. The layout is drawn only for the whole core, so
  these rows stay on the schematic.
- model: the real-number SystemVerilog model, with parameters from block runs of the extracted core at the same
  corner.

Unless stated otherwise, the figures come from `signoff run signoff/rapldo.toml`, run on 2026-12-25 (report
written at 16:30 UTC), which ended in SIGNOFF PASS. The figures of the drawn core alone come from
`signoff run signoff/rapldo_core.toml`, run right after it (16:30 UTC), which also ended in SIGNOFF PASS. The row
tables were written by tools/results_table.py from the spec/values.csv of those runs, and the curves were drawn by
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
     - regulated output, 0.1 to 2 mA (1 to 10 mA with FAST high), current-limited below 30 mA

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
     - 200 pF cap_cmim in four plates, part of the top cell rapldo and placed outside the drawn core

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
     - 3.41
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - function
     - at most 40 mV
     - 3.41
     - 2.55
     - 13.03
     - 2.4
     - fast_hot
     - extracted
   * - output_error
     - at most 40 mV
     - 8.848
     - 7.994
     - 19.99
     - not specified
     - fast_hot
     - extracted
   * - wake_up
     - at most 3 us
     - 0.9282
     - 1.478
     - 0.6195
     - 1.053
     - slow_cold
     - extracted
   * - bias_startup
     - at most 1 us
     - 0.08665
     - 0.1377
     - 0.07103
     - 0.05176
     - slow_cold
     - extracted
   * - undershoot
     - at most 300 mV
     - 21.25
     - 22.3
     - 25.93
     - 19.05
     - fast_hot
     - extracted
   * - undershoot_stretch
     - at most 150 mV, stretch
     - 21.25
     - 22.3
     - 25.93
     - 19.05
     - fast_hot
     - extracted
   * - phase_margin
     - at least 45 deg
     - 60.98
     - 66.31
     - 60.1
     - 67.07
     - fast_hot
     - extracted
   * - psrr_100k
     - at least 25 dB
     - 28.72
     - 26.73
     - 30.38
     - 27.81
     - slow_cold
     - extracted
   * - psrr_dc_stretch
     - at least 50 dB, stretch
     - 67.61
     - 67.95
     - 73.33
     - 81.94
     - typical
     - extracted
   * - quiescent
     - at most 70 uA
     - 66.75
     - not specified
     - not specified
     - not specified
     - typical
     - extracted
   * - shutdown
     - at most 2 uA
     - not specified
     - not specified
     - 0.01314
     - not specified
     - fast_hot
     - extracted
   * - model_agreement
     - at most 15 %
     - 5.17
     - not specified
     - not specified
     - not specified
     - typical
     - extracted

The quiescent current is measured at typical only and the shutdown current at fast_hot only, as the
specification's rows name them. The quiescent current is 61.5 uA at 0.1 mA and 66.7 uA at 2 mA of load, which
includes the current limit's comparator and its sense branch.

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

Power-up
--------

EN may be tied to VIN. From the first volt of VIN until the bias reports ready, a 36/0.5 um PMOS holds the gate at
VIN, so the pass device stays off and the output stays near 0 V (at most 40 mV) while VIN ramps. READY comes up
at 2.07 to 2.30 V of VIN (bias block bench, schematic), and the loop then brings the output up once, without a dip.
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
     - 1242
     - 1243
     - 1257
     - 1246
     - fast_hot
     - extracted
   * - power_up_peak_ramps
     - at most 1320 mV
     - 1235
     - 1203
     - 1235
     - 1243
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
     - 70.32
     - 65.3
     - 113.8
     - 143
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
and pulls the gate toward VIN above it. The overload bench loads the output with 14 mA and then shorts it to VSS
through 1 Ohm for 10 us. The short's input current settles at 17.7 to 21.2 mA over the corners, and its peak in
the first few tens of ns is the figure held by short_circuit. The wake-up's inrush into 200 pF stays below 2 mA,
so the limit never acts during a wake-up.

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
     - 0.1032
     - 0.02334
     - 0.2489
     - 0.2011
     - fast_hot
     - extracted
   * - heavy_load
     - at most 40 mV
     - 1.377
     - 2.315
     - 0.722
     - 1.294
     - slow_cold
     - extracted
   * - short_circuit
     - at most 30 mA
     - 22.88
     - 23.08
     - 23.02
     - 23.93
     - fast_cold
     - extracted
   * - short_recovery
     - at most 3 us
     - 0.0552
     - 0.2037
     - 0.098
     - 0.2323
     - fast_cold
     - extracted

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
  the limit: up to 1.36 V at fast_hot (overload bench of the run above, vout_release_max_mv) and 1.44 V at the
  slow_hot crossing (schematic). No row holds this.
- The limit lets a short draw up to 24 mA indefinitely (extracted), about 80 mW in the pass device at 3.3 V. The
  pass path is drawn for 30 mA at 105 C.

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
     - 0.9762
     - 1.53
     - 0.6611
     - 1.133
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
     - 9.872
     - 9.049
     - 19.99
     - not specified
     - fast_hot
     - extracted
   * - output_error_low
     - at most 40 mV
     - 4.621
     - 5.33
     - 3.454
     - not specified
     - slow_cold
     - extracted
   * - output_error_fast_cold
     - at most 40 mV
     - not specified
     - not specified
     - not specified
     - 7.841
     - fast_cold
     - extracted
   * - bias_block_startup
     - at most 0.4 us
     - 0.0394
     - 0.06538
     - 0.03067
     - 0.02221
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
     - 0.13
     - 0.2212
     - 0.09942
     - 0.07381
     - slow_cold
     - schematic
   * - bias_block_ready_supply
     - at most 2.6 V
     - 2.299
     - 2.294
     - 2.28
     - 2.074
     - typical
     - schematic
   * - bias_block_off
     - at most 0.1 uA
     - 7.45e-05
     - 6.044e-05
     - 0.00063
     - 6.599e-05
     - fast_hot
     - schematic
   * - ota_block_gain
     - at least 40 dB
     - 46.89
     - 46.64
     - 46.01
     - 47.59
     - fast_hot
     - schematic
   * - ota_block_headroom
     - at least 0 mV
     - 138.6
     - 131.1
     - 135.3
     - 205.3
     - slow_cold
     - schematic
   * - output_stage_block_leakage
     - at most 1 uA
     - 4.686e-05
     - 8.954e-09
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
     - 0.9282
     - 1.478
     - 0.6195
     - slow_cold
     - extracted

It also holds three rows that the project's rule script (tools/layout_rules.py) measures on the drawn GDS, the
same at every corner: lu_b_margin 6.50 um (at least 0), wide_space_margin 0.02 um (at least 0) and
pass_path_capacity 32.0 mA (at least 30), the least current that the pass device's VIN and VOUT paths carry at
105 C by the kit's current-density table.

Real-number model
-----------------

model/rapldo.sv models the top cell for chip-level simulation. VIN, VREF and VOUT are real voltages, EN is a
logic input and the load current is a real input. The model integrates its node equations by forward Euler on a
fixed 10 ps step in one always block, so Icarus Verilog and Verilator step through the same trace. It covers the
enable and the bias start-up delay, the gate's slew at I_tail/(Cc + C_gate) while the input pair is fully
switched, the loop's crossover (gm1/Cc), output pole and Miller zero at the present load, and supply rejection
from VIN to VOUT. The pass device's current follows the three points measured at 0.1, 1 and 2 mA with their gm
and output conductance.

You pass the parameter file with `+params=FILE`. The model stops with a message if the file is missing, or if a
value is missing, unknown, repeated or not a number. The testbench model/rapldo_tb.sv takes `+trace`, `+vin`,
`+vref`, `+rload`, `+t_enable` and `+t_stop` and writes a trace that tools/wakeup.py reads.

.. code-block:: sh

   iverilog -g2012 -Wall -o build/model/rapldo_tb.vvp model/rapldo.sv model/rapldo_tb.sv
   vvp -n build/model/rapldo_tb.vvp +params=model_params.txt +trace=wake.txt +vin=3.0
   verilator --binary --timing -Wall --top-module rapldo_tb --Mdir build/model/verilator -o rapldo_tb \
       model/rapldo.sv model/rapldo_tb.sv
   build/model/verilator/rapldo_tb +params=model_params.txt +trace=wake.txt +vin=3.0

The model bench (tools/model_bench.py) writes the parameter file at each corner from block runs of the extracted
core. It brings the core's gate node out, holds it and the output with sources, and reads the tail current, gm1,
the Miller branch, the gate and output capacitances, the pass device at three loads, the bias delay (the later of
READY and half the tail current) and the closed loop's supply path at 100 kHz. It then runs the model's wake-up
in both simulators and the transistors' wake-up on the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter (block runs, extracted)
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - Bias delay t_bias
     - 190 ns
     - 312 ns
     - 150 ns
     - 111 ns
   * - Tail current i_tail
     - 18.8 uA
     - 13.2 uA
     - 26.8 uA
     - 14.9 uA
   * - Input pair gm1
     - 99.8 uS
     - 86.9 uS
     - 109.7 uS
     - 98.5 uS
   * - Miller capacitor Cc
     - 5.74 pF
     - 6.31 pF
     - 5.17 pF
     - 6.31 pF
   * - Nulling resistor Rz
     - 9.24 kOhm
     - 10.07 kOhm
     - 8.44 kOhm
     - 10.07 kOhm
   * - Gate capacitance C_gate
     - 0.628 pF
     - 0.621 pF
     - 0.640 pF
     - 0.649 pF
   * - Output capacitance
     - 200.8 pF
     - 220.8 pF
     - 180.9 pF
     - 220.8 pF
   * - Supply rejection at 100 kHz
     - 28.7 dB
     - 26.7 dB
     - 30.4 dB
     - 27.8 dB

.. list-table::
   :header-rows: 1

   * - Wake-up at 1 mA
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - Transistors (extracted)
     - 0.928 us
     - 1.478 us
     - 0.620 us
     - 1.053 us
   * - Model in Icarus and in Verilator
     - 0.976 us
     - 1.530 us
     - 0.661 us
     - 1.133 us
   * - Model error
     - 5.2%
     - 3.5%
     - 6.7%
     - 7.7%

The two simulators give the same trace, so their wake-up times are equal at every corner. The model is late at
every corner, by 3.5 to 7.7%. Its bias delay is taken from the later of READY and half the tail current, and
READY now comes later than before because READYB must discharge the capacitor that holds it up on a supply ramp.

.. image:: datasheet_model_wake.png
   :alt: model wake-up beside the transistors', typical corner

The model is checked by its own tests (tests/test_model.py) against closed forms: the wake-up of a slew followed by
single-pole settling within 2%, half the slew time for twice the tail current, and the peak and decay of a supply
step. It does not model the output error (its loop has no finite DC gain), the power-up with EN tied to VIN, the
output pull-down with EN low, EN at levels between the rails, the current limit or noise.

Layout
------

.. image:: rapldo_core_layout.png
   :alt: drawn core

The drawn core measures 81.6 x 214.2 um, 17,474 um2 (figure rapldo_core.area_um2 of the rapldo_core run). It
passes the PDK's DRC deck and LVS. The 200 pF output capacitor is not part of this area. The layout is described
in the README.

Planted faults
--------------

The two sign-off runs apply four deliberate design slips to a copy of the project between them, and check that a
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
     - phase_margin (40.0 deg at typical in the fault run)
   * - single_tail_unit
     - the OTA tail mirrored from one bias unit instead of four
     - model_wake_up (4.72 us at slow_cold in the fault run)
   * - open_sense_drain
     - the current limit's sense device drawn and netlisted with its drain left open
     - short_circuit (44.8 to 92.4 mA over the corners in the fault run)
