# rapldo

rapldo is a capacitor-less 1.2 V low-dropout regulator, delivered as hard IP on IHP SG13G2 for an always-on domain
that is switched on and off many times a second. It turns a 2.7 to 3.3 V input into 1.2 V for loads of 0.1 to 2 mA,
and its main figure is wake-up: from enable to a rail within 2% of its final value in 3 us or less at every corner
from -40 to 105 C. A FAST pin selects a second load range of 1 to 10 mA, in which the OTA runs with 2.5 times its
tail current and the rail wakes within 1 us. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim
capacitor.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives every row with its worst corner and source, the main
curves, the limits of use and the real-number model.

The regulator is a Miller-compensated two-stage loop. A constant-gm bias feeds a five-transistor OTA, which compares
VREF with the output and drives the gate of a PMOS pass device. A Miller capacitor Cc with a series nulling resistor
Rz runs from the output to that gate. During wake-up the input pair is fully switched, so the gate slews at
I_tail/(Cc + C_gate) while the loop crosses over near gm1/(2 pi Cc). Slew over crossover is therefore the pair's
overdrive, which is made as large as the pair's headroom at slow and cold allows. FAST high switches six more bias
units into the tail and shorts three of Rz's five segments, so the gate slews 2.5 times faster and the Miller zero
follows the higher crossover.

```
              VIN
               |
      +--------+---------+-------------------------+------------------+
      |                  |                         |                  |
  +---+----+  NBIAS  +---+----+   GATE    +--------+--------+  +------+------+
  |  bias  |-------->|  OTA   |---------->|  output stage   |<-|current limit|
  |        |         |        |           |  pass PMOS      |  | sense, VREF |
  |  beta  |         |  VREF <------ VREF |  Cc + Rz        |  +-------------+
  |  mult. |         |  FB   <----+       |  bleed, hold,   |-----+----> VOUT
  |  ready |         +---+----+   |       |  pull-down      |     |
  |        | ENB, READY  |        |       |                 |   =====  200 pF
  |        |-------------|--------|------>|                 |     |
  +---+----+             |        |       +--------+--------+     |
    ENI, ENB    FASTI, FASTB: tail switch in the OTA, Rz switch      |
  +---+----+             |        |                |              |
EN| enable |             |        |                |              |
->| buffer |             |        |                |              |
  +--------+             |        |                |              |
FAST| FAST |             |        |                |              |
->| buffer |             |        |                |              |
  +---+----+             |        |                |              |
      +------------------+--------|----------------+--------------+
                                  |                |             VSS
                                 FB (tied to VOUT at the load)
  |<------------------ rapldo_core (drawn block) ----------------->|
```
| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.3 V | input and analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS, VIN domain: high at 0.7 VIN or more, low at 0.3 VIN or less | high enables; low stops the bias, pulls the gate to VIN and VOUT to 0 V; may be tied to VIN (the gate is held at VIN from the first volt of VIN until the bias reports ready) |
| FAST | input | CMOS, VIN domain, as EN | high selects the fast range (1 to 10 mA, 2.5 times the tail current); low is the specification's range (0.1 to 2 mA). May be switched while the regulator runs; take the load below 2 mA before taking FAST low |
| VREF | input | 1.200 V | reference from the chip |
| FB | input | VOUT | feedback sense, tied to VOUT at the load |
| VOUT | output | 1.2 V | 0.1 to 2 mA; the current limit holds a lasting short below 30 mA, not the first tens of ns of every short (datasheet, Limits of use) |

The minimum load is the specification's 0.1 mA, the lowest load that the benches run. The output bleed (26.7 uA
at typical in the model bench's block runs of the extracted core, sign-off run of 2026-12-25 started at 23:11 UTC)
keeps the pass device conducting, and it is also the most current that the output can take back from the load
(datasheet, Limits of use).

## Blocks

| Block | Netlist | Contents |
|---|---|---|
| enable buffer | netlist/enable.spice | a first stage of long devices, which draws under 1 uA with EN between the rails, and two inverters that give full-rail ENI and ENB to every switch; a second instance buffers FAST into FASTI and FASTB |
| bias | netlist/bias.spice | NMOS 1:4 beta multiplier with Rb (seven 7 um rppd segments), PMOS mirror, start-up leg, shutdown switches, bias-ready detector (a bias unit and a long NMOS on the PMOS mirror's gate against a PMOS ratioed to that mirror, and a MIM capacitor from VIN that makes READYB follow a supply ramp) with its buffer and a MIM capacitor that holds READY low |
| OTA | netlist/ota.spice | NMOS pair of eight 8/2 um devices drawn ABBAABBA (32/2 um per side), 10/2 um PMOS mirror load, tail of four bias units and six more switched in by FAST through a 40/0.5 um NMOS in their drains |
| output stage | netlist/output_stage.spice | 400/0.5 um PMOS pass device (100 fingers of 4 um), 5.7 pF cap_cmim with Rz (five 7 um rppd segments, 9.4 kOhm, three of them shorted by a transmission gate with FAST high), gate pull-up on EN, 36/0.5 um gate hold on READY, output bleed, VOUT pull-down |
| current limit | netlist/current_limit.spice | a 1/400 copy of the pass device into a 22.6 kOhm rppd resistor, an NMOS comparator against VREF, and a PMOS mirror that pulls the gate toward VIN |
| core | netlist/rapldo_core.spice | enable buffer, bias, OTA, output stage and current limit, the drawn block (layout/rapldo_core.py) |
| top | netlist/rapldo.spice | core and the 200 pF output capacitor in 24 cap_cmim plates of 88.13 x 63 um, each under the PDK's largest MIM (MIM.g) |
| model | model/rapldo.sv | real-number SystemVerilog model of the top cell, with its testbench model/rapldo_tb.sv |

## Layout

![rapldo_core layout](doc/rapldo_core_layout.png)

The core is drawn by layout/rapldo_core.py, a klayout.db script that places the PDK's PCells one at a time and
wires them explicitly. `make gds` writes build/gds/rapldo_core.gds, and `make layout_picture` redraws the picture
above. The core measures 94.7 x 251.4 um (23,808 um2, the figure rapldo_core.area_um2 of the rapldo_core run of
2026-12-25, finished at 23:10 UTC).

From the bottom up, Cc (61.6 um a side) has its Metal5 bottom plate on VOUT and its TopMetal1 top plate taken up
to the end of Rz. Above it, Rb, Rz and the current limit's sense resistor share one row of equal 7 um rppd
segments with a dummy at each end. Over the three Rz segments that it shorts sits the fast range's block: a row
with the FAST buffer's NMOS and the Rz switch's NMOS, and above it a row with their PMOS in a small n-well of its
own. The 10/1 um units of NBIAS, the beta multiplier, the tail, the six switched tail units (interleaved with the
four fixed ones), the bleed, the ready detector and the limit's comparator form one row with a dummy at each end,
with the 40/0.5 um FAST tail switch at its right end, and the enable buffer's NMOS have a row of their own. The
input pair sits in the next row as eight devices drawn ABBAABBA between dummies, beside the limit's comparator
pair and the small switches, and the 384 fF READY capacitor lies over it. The PMOS rows and the pass device share
one n-well tied to VIN. The OTA mirror is drawn as an ABBA quad of 5/2 um halves between dummies, and the 74 fF
READYB capacitor lies over the switch row, which also holds the 36/0.5 um hold and the limit's mirror. The pass
device is two rows of 50 fingers of 4 um, with the limit's sense finger beside them. Each source and drain strip
is 0.64 um of Metal1 and its own column of cuts up to TopMetal1, where 3 um straps carry VIN between the rows and
VOUT around them to the VIN and VOUT pins at the right edge. The rule script rates that path for 32 mA at 105 C
(pass_path_capacity in the same run).

Every NMOS row has a substrate tie strip along its whole length. Drains and sources drop to Metal2 tracks below
each row, gates rise to tracks above it, and Metal3 spines at the left edge join the rows, with VSS shields
between the switching nets and VREF, FB, NBIAS, PGATE and SENSE, and between the FB and VREF spines. KICK, READY,
READYB, ENIB, ENI, LTAIL, LIMIT, FASTI, FASTB, RZ2 and the Rz switch's other terminal are wired among their own
devices instead, because their wire load slows the bias start-up, the power-up hold and the current limit, or
loads the loop (design notes). The extraction of the rapldo_core run in CI on 2026-12-26 gives no capacitance at
all between FASTI or FASTB and VREF, FB or NBIAS. Every signal joint on the loop has two cuts at each level. FB has its own wire to its pin. The pins EN,
FAST, VREF and FB and two VSS pins are on Metal3 at the top edge, and VIN and VOUT are 3 um TopMetal1 pins at the
right edge. TopMetal2 is obstructed over Cc in the LEF (datasheet, Layout).

The macro rapldo (layout/rapldo.py) places the output capacitor's leaf cell rapldo_cout (layout/rapldo_cout.py)
at the core's left and joins them with 3 um TopMetal1 straps on VOUT and VSS, each rated for 45 mA at 105 C (as
`make gds` prints it). It measures 632.7 x 259.3 um (164,054 um2, the figure rapldo.area_um2 of the rapldo_macro
run of 2026-12-25, finished at 23:10 UTC), of which 133,253 um2 is MIM (24 plates of 88.13 x 63 um as drawn). VIN and VOUT are TopMetal1 pins at its right edge, VSS is a TopMetal1 pin along its top edge, and EN, FAST,
VREF and FB are Metal3 pins at the top edge above the core.

![rapldo macro layout](doc/rapldo_layout.png)

## Views for a chip team

| View | Where | Made by |
|---|---|---|
| schematic | netlist/*.spice, top cell rapldo in netlist/rapldo.spice | hand-written SPICE, one block a file |
| layout | build/gds/rapldo.gds (macro), rapldo_core.gds, rapldo_cout.gds | `make gds` |
| abstract | build/lef/rapldo.lef and build/lef/rapldo_core.lef | `make lef` (Magic from the GDS) |
| model | model/rapldo.sv with its testbench model/rapldo_tb.sv, parameter files model/params/CORNER.txt | hand-written; the parameter files are written by the model bench from the extracted core and checked against a fresh run on every sign-off |
| datasheet | doc/datasheet.rst, with the pin tables doc/rapldo_pins.rst and doc/rapldo_core_pins.rst | the tables from the sign-off runs (tools/results_table.py) and the LEF (`make lef_table`) |

GDS and LEF files are not kept in the repository. Build them from a clone with `make gds lef`. The model runs
without the PDK (`make model`).

## Results

The figures below come from the extracted core (capacitance only) with the schematic's output capacitor, simulated
by `signoff run signoff/rapldo.toml` on 2026-12-25 (started at 23:11 UTC) at the specification's corners
typical (tt, 3.0 V, 27 C), slow_cold (ss, 2.7 V, -40 C, passives wcs) and fast_hot (ff, 3.3 V, 105 C, passives
bcs), and at the project's own corner fast_cold (ff, 3.3 V, -40 C, passives wcs), a range crossing that is kept in
CI (design notes). The run ended in SIGNOFF PASS. The model's figures come from the model bench of the same run,
which takes the model's parameters from block runs of the extracted core at each corner, so its rows compare the
model with the extracted core. The tables were written by tools/results_table.py from the run's spec/values.csv.
Each cell holds the worst value at that corner, in the row's unit, and "not specified" marks a corner that the row
does not hold. Every row of the specification runs with FAST low.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Worst corner | Netlist |
|---|---|---|---|---|---|---|---|
| function_typical | at most 40 mV | 1.46 | not specified | not specified | not specified | typical | extracted |
| function | at most 40 mV | 1.46 | 1.09 | 2.25 | 1.12 | fast_hot | extracted |
| output_error | at most 40 mV | 5.299 | 4.798 | 6.3 | not specified | fast_hot | extracted |
| wake_up | at most 3 us | 0.8982 | 1.445 | 0.5933 | 1.006 | slow_cold | extracted |
| bias_startup | at most 1 us | 0.091 | 0.1447 | 0.07433 | 0.05426 | slow_cold | extracted |
| undershoot | at most 300 mV | 16.98 | 17.91 | 16.71 | 15.21 | slow_cold | extracted |
| undershoot_stretch | at most 150 mV, stretch | 16.98 | 17.91 | 16.71 | 15.21 | slow_cold | extracted |
| phase_margin | at least 45 deg | 60.53 | 65.68 | 55.23 | 66.42 | fast_hot | extracted |
| psrr_100k | at least 25 dB | 31 | 29.02 | 32.83 | 30.1 | slow_cold | extracted |
| psrr_dc_stretch | at least 50 dB, stretch | 110.5 | 87.5 | 96.41 | 85.96 | fast_cold | extracted |
| quiescent | at most 70 uA | 66.91 | not specified | not specified | not specified | typical | extracted |
| shutdown | at most 2 uA | not specified | not specified | 0.0134 | not specified | fast_hot | extracted |
| model_agreement | at most 15 % | 2.26 | not specified | not specified | not specified | typical | extracted |
| model_wake_up | at most 3 us | 0.9185 | 1.475 | 0.6044 | 1.032 | slow_cold | extracted |
| model_simulators | at most 0.01 ns | 0 | 0 | 0 | 0 | typical | extracted |
| output_error_high | at most 40 mV | 5.998 | 5.678 | 6.773 | not specified | fast_hot | extracted |
| output_error_low | at most 40 mV | 4 | 4.353 | 3.583 | not specified | slow_cold | extracted |
| output_error_fast_cold | at most 40 mV | not specified | not specified | not specified | 4.869 | fast_cold | extracted |
| power_up_peak | at most 1320 mV | 1232 | 1234 | 1235 | 1234 | fast_hot | extracted |

The rows of the hardening (power-up at any ramp, EN at CMOS levels, the current limit) are the project's own.
heavy_load, short_circuit and short_recovery run in both FAST states, and each cell holds the worse of the two.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Worst corner | Netlist |
|---|---|---|---|---|---|---|---|
| power_up_peak_ramps | at most 1320 mV | 1226 | 1201 | 1224 | 1231 | fast_cold | extracted |
| power_up_dip | at most 50 mV | 0 | 0 | 0 | 0 | typical | extracted |
| power_up_internal_current | at most 200 uA | 70.83 | 67.54 | 117.4 | 143.4 | fast_cold | extracted |
| en_high_level | at most 5 mV | 0 | 0 | 0.002 | 0 | fast_hot | extracted |
| en_low_level | at most 2 uA | 0.1033 | 0.02338 | 0.2491 | 0.2012 | fast_hot | extracted |
| heavy_load | at most 40 mV | 2.993 | 3.53 | 2.901 | 2.422 | slow_cold | extracted |
| short_circuit | at most 30 mA | 25.12 | 25.52 | 24.74 | 27.9 | fast_cold | extracted |
| short_recovery | at most 3 us | 0.0899 | 0.1646 | 0.0937 | 0.193 | fast_cold | extracted |

The fast range's rows are the project's own, and each runs with FAST high. With FAST high alone, the current limit
holds a short of a 1 mA load to 24.7 to 27.9 mA (fast_cold), the error at 14 mA is at most 3.06 mV and the recovery
at most 0.09 us.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Worst corner | Netlist |
|---|---|---|---|---|---|---|---|
| fast_output_error | at most 40 mV | 6.512 | 5.592 | 11.06 | 5.546 | fast_hot | extracted |
| fast_wake_up | at most 1 us | 0.5506 | 0.8783 | 0.386 | 0.5317 | slow_cold | extracted |
| fast_heavy_wake | at most 1 us | 0.595 | 0.9383 | 0.4198 | 0.5819 | slow_cold | extracted |
| fast_heavy_inrush | at most 14 mA | 10.11 | 10.07 | 10.15 | 10.09 | fast_hot | extracted |
| fast_phase_margin | at least 45 deg | 73.12 | 80.08 | 66.41 | 78.05 | fast_hot | extracted |
| fast_light_load_margin | at least 30 deg | 41.65 | 46.52 | 40.18 | 45.87 | fast_hot | extracted |
| fast_psrr_100k | at least 30 dB | 35.8 | 33.8 | 37.56 | 34.9 | slow_cold | extracted |
| fast_undershoot | at most 150 mV | 28.84 | 31.11 | 28.32 | 26.75 | slow_cold | extracted |
| fast_release | at most 1320 mV | 1264 | 1268 | 1265 | 1260 | slow_cold | extracted |
| fast_quiescent | at most 150 uA | 95.12 | not specified | not specified | not specified | typical | extracted |
| mode_change | at most 40 mV | 13.37 | 9.81 | 15.71 | 15.71 | fast_hot | extracted |
| fast_high_level | at most 5 mV | 0 | 0 | 0 | 0 | typical | extracted |
| fast_model_agreement | at most 15 % | 1.59 | not specified | not specified | not specified | typical | extracted |

The block rows of signoff/rapldo.toml stay on the schematic, because each block bench loads one block's netlist
alone and the layout is drawn only for the whole core. They come from the same run, and the OTA rows run in both
FAST states.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Worst corner | Netlist |
|---|---|---|---|---|---|---|---|
| bias_block_startup | at most 0.4 us | 0.04067 | 0.06617 | 0.03202 | 0.02305 | slow_cold | schematic |
| bias_block_supply_ramp | at least 2 uA | 4.793 | 3.415 | 6.772 | 3.769 | slow_cold | schematic |
| bias_block_ready | at most 0.4 us | 0.1348 | 0.2263 | 0.1046 | 0.0757 | slow_cold | schematic |
| bias_block_ready_supply | at most 2.6 V | 2.299 | 2.288 | 2.279 | 2.079 | typical | schematic |
| bias_block_off | at most 0.1 uA | 7.45e-05 | 6.018e-05 | 0.00063 | 6.599e-05 | fast_hot | schematic |
| ota_block_gain | at least 40 dB | 46.43 | 46.23 | 45.74 | 47.17 | fast_hot | schematic |
| ota_block_headroom | at least 0 mV | 116.1 | 113.3 | 105.8 | 187.2 | fast_hot | schematic |
| output_stage_block_leakage | at most 1 uA | 4.69e-05 | 1.208e-08 | 0.01489 | 0.0003825 | fast_hot | schematic |

The rows of the views a chip team receives are the project's own too. The noise rows hold the output noise of the
core's devices alone at 1 mA and typical, in both FAST states, without the bench's 10 kOhm VREF resistor. The model is
compared with the transistors at 0.1 and 2 mA as well as at 1 and 5 mA, and the committed parameter files must
equal the ones that the model bench writes in the run.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Worst corner | Netlist |
|---|---|---|---|---|---|---|---|
| output_noise | at most 25 uV | 15.44 | not specified | not specified | not specified | typical | extracted |
| output_noise_density_1k | at most 250 nV/rtHz | 153.4 | not specified | not specified | not specified | typical | extracted |
| output_noise_density_100k | at most 50 nV/rtHz | 21.47 | not specified | not specified | not specified | typical | extracted |
| model_agreement_100ua | at most 15 % | 3.48 | not specified | not specified | not specified | typical | extracted |
| model_agreement_2ma | at most 15 % | 2.17 | not specified | not specified | not specified | typical | extracted |
| model_params_committed | at most 0 lines | 0 | 0 | 0 | 0 | typical | extracted |

The drawn core has its own configuration, signoff/rapldo_core.toml, which runs the PDK's DRC deck, LVS, the
extraction, the LEF check of build/lef/rapldo_core.lef and four rows on the core alone. Its run on 2026-12-25
(`signoff run signoff/rapldo_core.toml`, finished at 23:10 UTC) ended in SIGNOFF PASS, with 1406 fF of extracted
wiring capacitance.

| Row | Limit | typical | slow_cold | fast_hot | Worst corner | Netlist |
|---|---|---|---|---|---|---|
| core_wake_up | at most 3 us | 0.8982 | 1.445 | 0.5933 | slow_cold | extracted |

The rule script (tools/layout_rules.py) gives lu_b_margin 4.30 um, wide_space_margin 0.02 um and
pass_path_capacity 32.0 mA on the drawn layout in the same run (limits: at least 0 um, 0 um and 30 mA).

The macro has the configuration signoff/rapldo_macro.toml, which judges the whole macro (core and drawn output
capacitor) by DRC, LVS against netlist/rapldo.spice, the extraction and the LEF check of build/lef/rapldo.lef, with
one row on the extracted macro. Its run (`signoff run signoff/rapldo_macro.toml`, finished at 23:10 UTC) ended in
SIGNOFF PASS, with 1615 fF of extracted wiring capacitance and an area of 164,054 um2.

| Row | Limit | typical | slow_cold | fast_hot | Worst corner | Netlist |
|---|---|---|---|---|---|---|
| macro_wake_up | at most 3 us | 0.8984 | 1.445 | 0.5934 | slow_cold | extracted |

![function bench at typical](doc/function_typical.png)

The plot comes from `make function` (the function bench at typical, extracted core), run on 2026-12-26 at
14:28 UTC. VIN ramps to 3.0 V with EN high, the load steps from 0.1 to 2 mA and back, and EN is taken low and high
again. While VIN ramps, the hold keeps the gate at VIN and the output stays within 40 mV of 0 V until READY comes up
(at 2.3 V of VIN in the bias block bench, row bias_block_ready_supply of the sign-off run of 2026-12-25 started at
23:11 UTC), and the loop brings the output up once. The function bench prints the highest output as vout_max_mv,
1232 mV in that run of `make function`, which the row power_up_peak holds at 1320 mV or less.

The range crossings (doc/crossings.rst) were run outside CI with `make crossings` on the same design. Rows not
met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Running it

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45, Icarus Verilog and Verilator 5 (for the model), Python 3
with pip, and `signoff`, the project's sign-off command. signoff judges every row of the specification against fresh simulations. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make function` | installs the Python packages, draws the layout, runs the whole regulator at typical and writes doc/function_typical.png |
| `make test` | installs the Python packages, runs the unit tests, draws the layout and writes the LEF abstracts, then runs `signoff run` whole on each configuration in signoff/ (rapldo, rapldo_core and rapldo_macro) |

The other targets build one view or record at a time:

| Command | What it does |
|---|---|
| `make gds` | draws the core, the output capacitor and the macro into build/gds/ (rapldo_core.gds, rapldo_cout.gds, rapldo.gds) |
| `make lef` | writes the LEF abstracts build/lef/rapldo_core.lef and build/lef/rapldo.lef with Magic from the GDS |
| `make lef_table` | writes the datasheet's pin tables (doc/rapldo_core_pins.rst, doc/rapldo_pins.rst) from the LEF abstracts |
| `make layout_picture` | redraws doc/rapldo_core_layout.png and doc/rapldo_layout.png |
| `make model` | builds the real-number model in Icarus Verilog and Verilator and runs a wake-up at 1 mA from model/params/$(CORNER).txt (typical unless you set CORNER), with traces in build/model/; it needs neither the PDK nor ngspice |
| `make model_benchmark` | runs the model for 1 ms with EN toggled every 10 us in both simulators and prints their versions and the simulated time per second |
| `make model_params` | copies the model bench's parameter files of the last `signoff run signoff/rapldo.toml` into model/params/, after a change to the circuit |
| `make datasheet_plots` | draws the datasheet's curves (doc/datasheet_*.png) from the traces of the last `signoff run signoff/rapldo.toml` |
| `make crossings` | runs the block and whole-regulator benches at five range crossings outside CI, in both FAST states, and writes doc/crossings_table.rst with `tools/results_table.py --crossings` (doc/crossings.rst); CROSSINGS_JOBS=N runs N at once |
| `python3 tools/results_table.py build/signoff/rapldo --config signoff/rapldo.toml` | prints each row's worst value at each corner from the last sign-off run's spec/values.csv; add `--format md` for Markdown, `--rows` or `--benches` for some rows and `--output FILE` for a file |

`make test` is the command that CI (.ci/run) calls, after `make model` with an empty PDK_ROOT. On a clean clone
with an empty HOME, the whole of .ci/run took 1178 s on 8 cores (2026-12-25, commit "Views for a chip team in the
README and datasheet"), and gave the same values files as the runs that the tables above come from. The rapldo
sign-off spent most of it on its rows, with the 30-sample mismatch runs of the regulation bench in both FAST states
the largest part (540 s for all rows), and 346 s on its four planted faults, because single_tail_unit reruns the
model bench, which now has more block runs, at every corner. The rapldo_core and rapldo_macro sign-offs took under
a minute each. Before the views, clean-clone runs took 988 to 992 s. `make crossings` is not part of CI.
While you work on one bench, `signoff sim signoff/rapldo.toml BENCH --corner typical` runs it alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file |
| bench/ | ngspice decks on the whole regulator; bench/block/ holds one deck for each block alone |
| signoff/ | the sign-off configurations (rapldo, rapldo_core, rapldo_macro), the locked limits (copies, never edited here) and the pending list |
| crossings/ | the range crossings configuration, which includes the sign-off configuration and is not run by CI |
| layout/ | the klayout.db scripts that draw the core, the output capacitor and the macro, and the Magic script of the LEF abstracts |
| model/ | the real-number model, its testbench and its parameter files for each corner |
| tools/ | the wake-up extractor, the noise integrator, the model bench, the rule script (LU.b and wide-line spacing margins), the LEF pin table, the plot scripts and the table writer of the result and crossings tables |
| tests/ | unit tests of the extractor, the noise integrator, the rule script, the pin table, the table writer, the model and the model bench, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | datasheet, design review, design notes, range crossings, plots and the script of the layout picture |
