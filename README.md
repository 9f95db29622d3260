# rapldo

rapldo is a capacitor-less 1.2 V low-dropout regulator, delivered as hard IP on IHP SG13G2 for an always-on domain
that is switched on and off many times a second. It turns a 2.7 to 3.3 V input into 1.2 V for loads of 0.1 to 2 mA,
and its main figure is wake-up: from enable to a rail within 2% of its final value in 3 us or less at every corner
from -40 to 105 C. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives every row with its worst corner and source, the main
curves, the limits of use and the real-number model.

The regulator is a Miller-compensated two-stage loop. A constant-gm bias feeds a five-transistor OTA, which compares
VREF with the output and drives the gate of a PMOS pass device. A Miller capacitor Cc with a series nulling resistor
Rz runs from the output to that gate. During wake-up the input pair is fully switched, so the gate slews at
I_tail/(Cc + C_gate) while the loop crosses over near gm1/(2 pi Cc). Slew over crossover is therefore the pair's
overdrive, which is made as large as the pair's headroom at slow and cold allows.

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
    ENI, ENB             |        |                |              |
  +---+----+             |        |                |              |
EN| enable |             |        |                |              |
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
| VREF | input | 1.200 V | reference from the chip |
| FB | input | VOUT | feedback sense, tied to VOUT at the load |
| VOUT | output | 1.2 V | 0.1 to 2 mA; the current limit holds a short below 30 mA |

The minimum load is the specification's 0.1 mA, the lowest load that the benches run. The output bleed (26.7 uA
at typical in the model bench's block runs) keeps the pass device conducting, and it is also the most current
that the output can take back from the load (datasheet, Limits of use).

## Blocks

| Block | Netlist | Contents |
|---|---|---|
| enable buffer | netlist/enable.spice | a first stage of long devices, which draws under 1 uA with EN between the rails, and two inverters that give full-rail ENI and ENB to every switch |
| bias | netlist/bias.spice | NMOS 1:4 beta multiplier with Rb (seven 7 um rppd segments), PMOS mirror, start-up leg, shutdown switches, bias-ready detector (a bias unit and a long NMOS on the PMOS mirror's gate against a PMOS ratioed to that mirror, and a MIM capacitor from VIN that makes READYB follow a supply ramp) with its buffer and a MIM capacitor that holds READY low |
| OTA | netlist/ota.spice | NMOS pair in an ABBA quad (16/2 um per side), PMOS mirror load, tail of four bias units |
| output stage | netlist/output_stage.spice | 400/0.5 um PMOS pass device (100 fingers of 4 um), 5.7 pF cap_cmim with Rz (five 7 um rppd segments, 9.4 kOhm), gate pull-up on EN, 36/0.5 um gate hold on READY, output bleed, VOUT pull-down |
| current limit | netlist/current_limit.spice | a 1/400 copy of the pass device into a 22.6 kOhm rppd resistor, an NMOS comparator against VREF, and a PMOS mirror that pulls the gate toward VIN |
| core | netlist/rapldo_core.spice | enable buffer, bias, OTA, output stage and current limit, the drawn block (layout/rapldo_core.py) |
| top | netlist/rapldo.spice | core and the 200 pF cap_cmim output capacitor, which is not drawn |
| model | model/rapldo.sv | real-number SystemVerilog model of the top cell, with its testbench model/rapldo_tb.sv |

## Layout

![rapldo_core layout](doc/rapldo_core_layout.png)

The core is drawn by layout/rapldo_core.py, a klayout.db script that places the PDK's PCells one at a time and
wires them explicitly. `make gds` writes build/gds/rapldo_core.gds, and `make layout_picture` redraws the picture
above. The core measures 78.9 x 171.6 um (13,543 um2, the figure rapldo_core.area_um2 of the sign-off run).

From the bottom up, Cc (61.6 um a side) has its Metal5 bottom plate on VOUT and its TopMetal1 top plate taken up
to the end of Rz. Above it, Rb and Rz share one row of fourteen equal rppd segments with a dummy at each end. The
10/1 um units of NBIAS, the beta multiplier, the tail, the bleed and the ready detector form one row with a dummy at
each end, and the input pair sits in the next row as an ABBA quad between dummies, beside the small switches. The
PMOS rows and the pass device share one n-well tied to VIN. The OTA mirror is interdigitated in halves between
dummies, and the 40-finger pass device carries its source and drain buses on Metal2 over its fingers, stacked up
to the VIN strap (Metal4, 7 um wide) and the VOUT strap (Metal5, 4 um wide), with 64 cuts at each of three places
per bus. Every NMOS row has a substrate tie strip along its whole length. Drains and sources drop to Metal2
tracks below each row, gates rise to tracks above it, and Metal3 spines at the left edge join the rows. KICK,
READY and READYB are wired among their own devices instead, because their wire load slows the bias start-up and the
power-up hold (design notes). FB has its own wire to its pin. The pins EN, VSS, VREF and FB are labelled on Metal3
at the top edge, VIN on the Metal4 strap and VOUT on the Metal5 strap.

## Results

The figures below come from the extracted core (capacitance only) with the schematic's output capacitor, simulated
by `signoff run signoff/rapldo.toml` on 2026-12-25 at the specification's corners typical (tt, 3.0 V, 27 C),
slow_cold (ss, 2.7 V, -40 C, passives wcs) and fast_hot (ff, 3.3 V, 105 C, passives bcs), and at the project's own
corner fast_cold (ff, 3.3 V, -40 C, passives wcs), a range crossing that is kept in CI (design notes). The run
ended in SIGNOFF PASS. The model's figures come from the model bench of the same run, which takes the model's
parameters from block runs of the extracted core at each corner.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Source |
|---|---|---|---|---|---|---|
| function: worst settled output error | at most 40 mV | 3.4 mV | 2.6 mV | 12.7 mV | 2.4 mV | extracted |
| output_error: mean plus 3 sigma, 30 samples | at most 40 mV | 8.4 mV | 7.3 mV | 19.9 mV | 7.2 mV (own row) | extracted |
| output_error_high / output_error_low (signed) | at most 40 mV | 9.2 / 4.2 mV | 8.4 / 4.8 mV | 19.9 / 3.1 mV | | extracted |
| wake_up: EN to 2% at 1 mA | at most 3 us | 0.81 us | 1.33 us | 0.52 us | 0.96 us | extracted |
| bias_startup: EN to 90% of the tail current | at most 1 us | 0.073 us | 0.161 us | 0.052 us | 0.040 us | extracted |
| undershoot: 0.1 to 1 mA in 1 us | at most 300 mV (stretch 150) | 21.3 mV | 22.4 mV | 25.7 mV | 19.1 mV | extracted |
| phase_margin: least over 0.1, 0.3, 1, 2 mA | at least 45 deg | 61.1 deg | 66.4 deg | 60.3 deg | 67.1 deg | extracted |
| psrr_100k: at 1 mA | at least 25 dB | 28.7 dB | 26.7 dB | 30.4 dB | 27.8 dB | extracted |
| psrr_dc_stretch: at 1 mA | at least 50 dB (stretch) | 67.7 dB | 68.0 dB | 72.4 dB | 82.0 dB | extracted |
| quiescent: load excluded | at most 70 uA | 56.4 uA | | | | extracted |
| shutdown: EN low | at most 2 uA | | | 0.012 uA | | extracted |
| power_up_peak: highest output of the function bench | at most 1320 mV | 1245 mV | 1244 mV | 1258 mV | 1248 mV | extracted |
| model_agreement: model wake-up against the transistors', Icarus and Verilator | at most 15% | 9.3% | 5.6% | 13.1% | 12.5% | model and extracted |
| model_wake_up (own row): the model's wake-up at 1 mA | at most 3 us | 0.89 us | 1.40 us | 0.59 us | 1.08 us | model |
| model_simulators (own row): Icarus against Verilator | at most 0.01 ns | 0 ns | 0 ns | 0 ns | 0 ns | model |

The block rows of signoff/rapldo.toml stay on the schematic, because each block bench loads one block's netlist
alone and the layout is drawn only for the whole core. They come from the same run.

| Block row | Limit | typical | slow_cold | fast_hot | fast_cold | Source |
|---|---|---|---|---|---|---|
| bias_block_startup: EN to 90% of the tail mirror current | at most 0.4 us | 0.040 us | 0.066 us | 0.031 us | 0.023 us | schematic |
| bias_block_supply_ramp: unit current after a 10 us VIN ramp with EN tied to VIN | at least 2 uA | 4.79 uA | 3.42 uA | 6.77 uA | 3.77 uA | schematic |
| bias_block_ready: EN to READY | at most 0.4 us | 0.061 us | 0.095 us | 0.049 us | 0.035 us | schematic |
| bias_block_ready_supply: VIN at which READY comes up | at most 2.6 V | 2.17 V | 2.24 V | 2.17 V | 1.95 V | schematic |
| bias_block_off: input current with EN low | at most 0.1 uA | 0.0001 uA | 0.0001 uA | 0.0005 uA | 0.0001 uA | schematic |
| ota_block_gain: DC gain | at least 40 dB | 46.9 dB | 46.4 dB | 47.0 dB | 47.4 dB | schematic |
| ota_block_headroom: tail margin, pair fully switched at 1.16 V | at least 0 mV | 139 mV | 99 mV | 182 mV | 182 mV | schematic |
| output_stage_block_leakage: input current with EN low | at most 1 uA | 0.00005 uA | 0.00000 uA | 0.014 uA | 0.0004 uA | schematic |

The drawn core has its own configuration, signoff/rapldo_core.toml, which runs the PDK's DRC deck, LVS, the
extraction and three rows on the core alone. Its run on 2026-12-25 (`signoff run signoff/rapldo_core.toml`)
ended in SIGNOFF PASS, with 552 fF of extracted wiring capacitance.

| Row (rapldo_core) | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| core_wake_up: the core with 200 pF and 1.2 kOhm | at most 3 us | 0.81 us | 1.33 us | 0.52 us | extracted |
| lu_b_margin: 20 um less the farthest N+ point from a tie | at least 0 um | 4.90 um | | | drawn layout (tools/layout_rules.py) |
| wide_space_margin: least space beside a wide line less its rule | at least 0 um | 0.29 um | | | drawn layout (tools/layout_rules.py) |

![function bench at typical](doc/function_typical.png)

The plot comes from `make function` (the function bench at typical, extracted core). VIN ramps to 3.0 V with EN
high, the load steps from 0.1 to 2 mA and back, and EN is taken low and high again. Until VIN reaches about 1.7 V
the ready detector's pull-up is too weak to hold READYB up against the ramp, so the gate's coupling to the output
lets the output follow VIN less about 0.7 V, to 0.89 V at typical. The hold then pulls the gate to VIN and the
output falls back until READY comes up (2.1 V of VIN here) and the loop takes over. The function bench prints the
highest output as vout_max_mv, which the row power_up_peak holds at 1320 mV or less.

The range crossings (doc/crossings.rst) were run outside CI with `make crossings` on the same design. Rows not
met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Running it

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45, Icarus Verilog and Verilator 5 (for the model), Python 3
with pip, and `signoff`, the project's sign-off command. signoff judges every row of the specification against fresh simulations. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make gds` | draws the core into build/gds/rapldo_core.gds |
| `make function` | installs the Python packages, runs the whole regulator at typical and writes doc/function_typical.png |
| `make test` | installs the Python packages, runs the unit tests, draws the core, then runs `signoff run` whole on each configuration in signoff/ (rapldo_core, then rapldo) |
| `make datasheet_plots` | draws the datasheet's curves (doc/datasheet_*.png) from the traces of the last `signoff run signoff/rapldo.toml` |
| `make crossings` | runs the block and whole-regulator benches at five range crossings outside CI and writes doc/crossings_table.rst (doc/crossings.rst) |

`make test` is the command that CI (.ci/run) calls. On a clean clone with an empty HOME, the whole of .ci/run took
220 s and 175 s in two runs on 8 cores (2026-12-25, with the model and its bench). In the first the rapldo
sign-off spent 108 s on its rows, most of it in the 30-sample mismatch runs at four corners, and 52 s on its two
planted faults. The
rapldo_core sign-off took under a minute. Three earlier clean-clone runs, before the model was added, took 197 to
291 s. `make crossings` is not part of CI.
While you work on one bench, `signoff sim signoff/rapldo.toml BENCH --corner typical` runs it alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file |
| bench/ | ngspice decks on the whole regulator; bench/block/ holds one deck for each block alone |
| signoff/ | the sign-off configurations (rapldo, rapldo_core), the locked limits (copies, never edited here) and the pending list |
| crossings/ | the range crossings configuration, which includes the sign-off configuration and is not run by CI |
| layout/ | the klayout.db script that draws the core |
| model/ | the real-number model and its testbench |
| tools/ | the wake-up extractor, the model bench, the rule script (LU.b and wide-line spacing margins), the plot scripts and the crossings table |
| tests/ | unit tests of the extractor, the rule script, the model and the model bench, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | datasheet, design review, design notes, range crossings, plots and the script of the layout picture |
