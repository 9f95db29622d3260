rapldo datasheet
================

rapldo is a capacitor-less 1.2 V low-dropout regulator for an always-on domain that is switched on and off many
times a second. It is delivered as hard IP on IHP SG13G2 and turns a 2.7 to 3.3 V input into 1.2 V for loads of
0.1 to 2 mA. Its main figure is wake-up: the rail is within 2% of its final value 1.33 us or less after EN rises,
at every corner from -40 to 105 C, against a limit of 3 us.

The regulator is a Miller-compensated two-stage loop. A constant-gm bias feeds a five-transistor OTA, which
compares VREF with FB and drives the gate of a 400/0.5 um PMOS pass device. A 5.7 pF Miller capacitor with a
9.4 kOhm nulling resistor runs from the output to that gate, and a 200 pF MIM capacitor, placed beside the drawn
core, holds the output. A bias-ready detector keeps the gate at VIN until the bias is up, so that EN can be tied to
VIN.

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
written at 12:14 UTC), which ended in SIGNOFF PASS. The figures of the drawn core alone come from
`signoff run signoff/rapldo_core.toml`, run on 2026-12-25 (11:26 UTC), which also ended in SIGNOFF PASS. The
curves were drawn by `make datasheet_plots` (tools/plot_datasheet.py) from the traces of the first of these runs.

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
     - CMOS, VIN domain
     - high enables the regulator. Low stops the bias, pulls the gate to VIN and the output to 0 V.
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
     - regulated output, 0.1 to 2 mA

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
     - 0.1 to 2 mA
   * - Reference VREF
     - 1.200 V (every bench feeds it through 10 kOhm)
   * - Output capacitor
     - 200 pF cap_cmim in four plates, part of the top cell rapldo and placed outside the drawn core

Normal operation
----------------

The table holds every row of the specification. The worst value is taken over the corners that the row names,
and the corner where it falls is given beside it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - Output within 40 mV of 1.200 V over 0.1 to 2 mA, mean plus three sigma of 30 mismatch samples
       (output_error)
     - at most 40 mV
     - 19.9 mV
     - fast_hot
     - extracted
   * - Wake-up from EN to within 2% of final at 1 mA (wake_up)
     - at most 3 us
     - 1.33 us
     - slow_cold
     - extracted
   * - Bias start-up, EN to 90% of the tail current (bias_startup)
     - at most 1 us
     - 0.161 us
     - slow_cold
     - extracted
   * - Undershoot for a 0.1 to 1 mA step with a 1 us edge (undershoot)
     - at most 300 mV
     - 25.7 mV
     - fast_hot
     - extracted
   * - Undershoot, stretch goal (undershoot_stretch)
     - at most 150 mV
     - 25.7 mV
     - fast_hot
     - extracted
   * - Phase margin, least over 0.1, 0.3, 1 and 2 mA (phase_margin)
     - at least 45 deg
     - 60.3 deg
     - fast_hot
     - extracted
   * - Supply rejection at 100 kHz and 1 mA (psrr_100k)
     - at least 25 dB
     - 26.7 dB
     - slow_cold
     - extracted
   * - Supply rejection at DC and 1 mA, stretch goal (psrr_dc_stretch)
     - at least 50 dB
     - 67.7 dB
     - typical
     - extracted
   * - Quiescent current, load excluded, enabled (quiescent)
     - at most 70 uA
     - 56.4 uA
     - typical
     - extracted
   * - Input current with EN low (shutdown)
     - at most 2 uA
     - 0.012 uA
     - fast_hot
     - extracted
   * - Whole regulator at typical: power-up, enable, load steps, disable and re-enable, worst settled output
       error (function_typical)
     - at most 40 mV
     - 3.4 mV
     - typical
     - extracted
   * - The same at every corner (function)
     - at most 40 mV
     - 12.7 mV
     - fast_hot
     - extracted
   * - Model wake-up time against the transistors', in Icarus and in Verilator (model_agreement)
     - at most 15%
     - 9.3%
     - typical
     - model and extracted

The figures at each corner are these:

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
   * - Worst settled output error, function bench
     - 3.4 mV
     - 2.6 mV
     - 12.7 mV
     - 2.4 mV
   * - Output error, mean plus three sigma
     - 8.4 mV
     - 7.3 mV
     - 19.9 mV
     - 7.2 mV
   * - Wake-up
     - 0.81 us
     - 1.33 us
     - 0.52 us
     - 0.96 us
   * - Bias start-up
     - 0.073 us
     - 0.161 us
     - 0.052 us
     - 0.040 us
   * - Undershoot
     - 21.3 mV
     - 22.4 mV
     - 25.7 mV
     - 19.1 mV
   * - Phase margin
     - 61.1 deg
     - 66.4 deg
     - 60.3 deg
     - 67.1 deg
   * - Supply rejection at 100 kHz
     - 28.7 dB
     - 26.7 dB
     - 30.4 dB
     - 27.8 dB
   * - Supply rejection at DC
     - 67.7 dB
     - 68.0 dB
     - 72.4 dB
     - 82.0 dB

The quiescent current is measured at typical only and the shutdown current at fast_hot only, as the
specification's rows name them.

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

EN may be tied to VIN. Until the bias reports ready, a pull-up holds the gate at VIN, and the loop takes over
when READY comes up at 1.95 to 2.24 V of VIN (bias block bench, schematic). Below about 1.7 V of VIN the ready
detector's pull-up cannot hold its node against a fast ramp, so the output follows VIN less about 0.7 V, to 0.89 V
at typical, before the hold takes over.

.. image:: datasheet_power_up.png
   :alt: power-up with EN tied to VIN, 5 us ramp

.. list-table::
   :header-rows: 1

   * - Row of the project's own
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fast_cold
     - Source
   * - Highest output of the function bench, 5 us VIN ramp with EN high (power_up_peak)
     - at most 1320 mV
     - 1245 mV
     - 1244 mV
     - 1258 mV
     - 1248 mV
     - extracted

Only the function bench's 5 us ramp is held by a row. A 0.5 us ramp at fast_hot reached 1.53 V with an earlier
ready detector, and it has not been run on the present one.

Shutdown
--------

With EN low the bias stops, the gate is pulled to VIN and a long NMOS pulls the output to 0 V. The input current
is then 0.012 uA at fast_hot (extracted). Neither the device model nor the capacitance-only extraction has the
n-well to substrate diode, so the well leakage of the pass array is not in this figure.

Limits of use
-------------

- The output cannot sink current. A bleed of five bias units always draws current from VOUT while the regulator
  is enabled, 19.6 uA at slow_cold, 26.7 uA at typical and 37.0 uA at fast_hot (model bench block runs,
  extracted). A load that feeds current into VOUT beyond the bleed will raise the output.
- The rows are held from 0.1 mA up. The bleed keeps the pass device in conduction below that load, but no bench
  runs the regulator below 0.1 mA, so operation there is not covered.
- The regulator has no reference of its own. Every wake-up figure assumes that VREF is at 1.2 V when EN rises.
- Supply ramps faster than 5 us are not covered (see Power-up).

Own rows
--------

These rows are added to the specification's by the project. The block rows load one block alone and are judged
on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - output_error_high, highest output above 1.200 V, mean plus three sigma
     - at most 40 mV
     - 19.9 mV
     - fast_hot
     - extracted
   * - output_error_low, lowest output below 1.200 V, mean plus three sigma
     - at most 40 mV
     - 4.8 mV
     - slow_cold
     - extracted
   * - output_error_fast_cold, output error at the fast_cold crossing, mean plus three sigma
     - at most 40 mV
     - 7.2 mV
     - fast_cold
     - extracted
   * - power_up_peak, highest output of the function bench
     - at most 1320 mV
     - 1258 mV
     - fast_hot
     - extracted
   * - model_wake_up, the model's wake-up at 1 mA
     - at most 3 us
     - 1.40 us
     - slow_cold
     - model
   * - model_simulators, Icarus against Verilator
     - at most 0.01 ns
     - 0 ns
     - every corner
     - model
   * - bias_block_startup, EN to 90% of the tail mirror current
     - at most 0.4 us
     - 0.066 us
     - slow_cold
     - schematic
   * - bias_block_supply_ramp, unit current after a 10 us ramp with EN tied to VIN
     - at least 2 uA
     - 3.42 uA
     - slow_cold
     - schematic
   * - bias_block_ready, EN to READY
     - at most 0.4 us
     - 0.095 us
     - slow_cold
     - schematic
   * - bias_block_ready_supply, VIN at which READY comes up
     - at most 2.6 V
     - 2.24 V
     - slow_cold
     - schematic
   * - bias_block_off, input current with EN low
     - at most 0.1 uA
     - 0.0005 uA
     - fast_hot
     - schematic
   * - ota_block_gain, DC gain
     - at least 40 dB
     - 46.4 dB
     - slow_cold
     - schematic
   * - ota_block_headroom, tail margin with the pair fully switched
     - at least 0 mV
     - 98.6 mV
     - slow_cold
     - schematic
   * - output_stage_block_leakage, input current with EN low
     - at most 1 uA
     - 0.014 uA
     - fast_hot
     - schematic
   * - core_wake_up, the drawn core with 200 pF and 1.2 kOhm (rapldo_core run)
     - at most 3 us
     - 1.33 us
     - slow_cold
     - extracted
   * - lu_b_margin, 20 um less the farthest N+ point from a substrate tie (rapldo_core run)
     - at least 0 um
     - 4.90 um
     - drawn layout
     - tools/layout_rules.py
   * - wide_space_margin, least space beside a wide line less its rule (rapldo_core run)
     - at least 0 um
     - 0.29 um
     - drawn layout
     - tools/layout_rules.py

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
     - 105 ns
     - 187 ns
     - 78 ns
     - 61 ns
   * - Tail current i_tail
     - 18.8 uA
     - 13.2 uA
     - 26.8 uA
     - 14.9 uA
   * - Input pair gm1
     - 99.8 uS
     - 86.9 uS
     - 109.8 uS
     - 98.5 uS
   * - Miller capacitor Cc
     - 5.74 pF
     - 6.30 pF
     - 5.17 pF
     - 6.31 pF
   * - Nulling resistor Rz
     - 9.25 kOhm
     - 10.08 kOhm
     - 8.45 kOhm
     - 10.08 kOhm
   * - Gate capacitance C_gate
     - 0.586 pF
     - 0.579 pF
     - 0.597 pF
     - 0.608 pF
   * - Output capacitance
     - 200.5 pF
     - 220.4 pF
     - 180.5 pF
     - 220.4 pF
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
     - 0.814 us
     - 1.329 us
     - 0.521 us
     - 0.962 us
   * - Model in Icarus and in Verilator
     - 0.890 us
     - 1.403 us
     - 0.589 us
     - 1.083 us
   * - Model error
     - 9.3%
     - 5.6%
     - 13.1%
     - 12.5%

The two simulators give the same trace, so their wake-up times are equal at every corner. The model is late at
every corner. It reaches 50 mV about 44 ns after the transistors at typical, and it leaves the slew sooner, where
its tanh law for the input pair gives up current earlier than the real pair does.

.. image:: datasheet_model_wake.png
   :alt: model wake-up beside the transistors', typical corner

The model is checked by its own tests (tests/test_model.py) against closed forms: the wake-up of a slew followed by
single-pole settling within 2%, half the slew time for twice the tail current, and the peak and decay of a supply
step. It does not model the output error (its loop has no finite DC gain), the power-up with EN tied to VIN, the
output pull-down with EN low or noise.

Layout
------

.. image:: rapldo_core_layout.png
   :alt: drawn core

The drawn core measures 78.9 x 171.6 um, 13,543 um2 (figure rapldo_core.area_um2 of the rapldo_core run). It
passes the PDK's DRC deck and LVS, and its extraction carries 552 fF of wiring capacitance. The 200 pF output
capacitor is not part of this area. The layout is described in the README.

Planted faults
--------------

The two sign-off runs apply three deliberate design slips to a copy of the project between them, and check that a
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
     - model_wake_up (4.59 us at slow_cold in the fault run)
