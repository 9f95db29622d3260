# rapldo

rapldo is a capacitor-less 1.2 V low-dropout regulator, delivered as hard IP on IHP SG13G2 for an always-on domain
that is switched on and off many times a second. It turns a 2.7 to 3.3 V input into 1.2 V for loads of 0.1 to 2 mA,
and its main figure is wake-up: from enable to a rail within 2% of its final value in 3 us or less at every corner
from -40 to 105 C. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor.

The regulator is a Miller-compensated two-stage loop. A constant-gm bias feeds a five-transistor OTA, which compares
VREF with the output and drives the gate of a PMOS pass device. A Miller capacitor Cc with a series nulling resistor
Rz runs from the output to that gate. During wake-up the input pair is fully switched, so the gate slews at
I_tail/(Cc + C_gate) while the loop crosses over near gm1/(2 pi Cc). Slew over crossover is therefore the pair's
overdrive, which is made as large as the pair's headroom at slow and cold allows.

```
              VIN
               |
      +--------+---------+-------------------------+
      |                  |                         |
  +---+----+  NBIAS  +---+----+   GATE    +--------+--------+
  |  bias  |-------->|  OTA   |---------->|  output stage   |
  |        |  ENB    |        |           |  pass PMOS      |-----+----> VOUT
EN|  beta  |----+    |  VREF <------ VREF |  Cc + Rz        |     |
->|  mult. |    |    |  FB   <----+       |  bleed, switches|   =====  200 pF
  +---+----+    +--->|        |   |       +--------+--------+     |
      |              +---+----+   |                |              |
      +------------------+--------|----------------+--------------+
                                  |                |             VSS
                                 FB (tied to VOUT at the load)
  |<------------------ rapldo_core (drawn block) ----------------->|
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.3 V | input and analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS, VIN domain | high enables; low stops the bias, pulls the gate to VIN and VOUT to 0 V |
| VREF | input | 1.200 V | reference from the chip |
| FB | input | VOUT | feedback sense, tied to VOUT at the load |
| VOUT | output | 1.2 V | 0.1 to 2 mA |

The minimum load is the specification's 0.1 mA. The output bleed (about 28 uA at typical) keeps the loop stable
down to that load, and below about 10 uA of total output current the loop loses its phase margin.

## Blocks

| Block | Netlist | Contents |
|---|---|---|
| bias | netlist/bias.spice | NMOS 1:4 beta multiplier with an rppd resistor, PMOS mirror, start-up leg, EN inverter, shutdown switches, bias-ready detector (a bias unit and a long NMOS on the PMOS mirror's gate against a weak PMOS) with its buffer |
| OTA | netlist/ota.spice | NMOS pair in an ABBA quad (16/2 um per side), PMOS mirror load, tail of four bias units |
| output stage | netlist/output_stage.spice | 400/0.5 um PMOS pass device, 5.7 pF cap_cmim with 9 kOhm rppd, gate pull-ups on EN and on READY, output bleed, VOUT pull-down |
| core | netlist/rapldo_core.spice | bias, OTA and output stage, the block that will be drawn |
| top | netlist/rapldo.spice | core and the 200 pF cap_cmim output capacitor |

## Results

The figures below are from the schematic, simulated by `signoff run signoff/rapldo.toml` on 2026-12-25 at the
corners typical (tt, 3.0 V, 27 C), slow_cold (ss, 2.7 V, -40 C, passives wcs) and fast_hot (ff, 3.3 V, 105 C,
passives bcs). Nothing is drawn yet, so no figure comes from an extracted layout, and none comes from the model.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| function: worst settled output error | at most 40 mV | 3.6 mV | 2.7 mV | 14.4 mV | schematic |
| output_error: mean plus 3 sigma, 30 samples | at most 40 mV | 9.6 mV | 8.5 mV | 23.1 mV | schematic |
| output_error_high / output_error_low (signed) | at most 40 mV | 9.6 / 3.4 mV | 8.7 / 4.1 mV | 23.1 / 2.2 mV | schematic |
| wake_up: EN to 2% at 1 mA | at most 3 us | 0.79 us | 1.25 us | 0.52 us | schematic |
| bias_startup: EN to 90% of the tail current | at most 1 us | 0.042 us | 0.069 us | 0.033 us | schematic |
| undershoot: 0.1 to 1 mA in 1 us | at most 300 mV (stretch 150) | 21.4 mV | 22.5 mV | 26.6 mV | schematic |
| phase_margin: least over 0.1, 0.3, 1, 2 mA | at least 45 deg | 60.0 deg | 65.3 deg | 59.8 deg | schematic |
| psrr_100k: at 1 mA | at least 25 dB | 28.9 dB | 26.9 dB | 30.5 dB | schematic |
| psrr_dc_stretch: at 1 mA | at least 50 dB (stretch) | 66.9 dB | 67.2 dB | 73.2 dB | schematic |
| quiescent: load excluded | at most 70 uA | 60.2 uA | | | schematic |
| shutdown: EN low | at most 2 uA | | | 0.015 uA | schematic |
| power_up_peak: highest output of the function bench | at most 1320 mV | 1243 mV | 1244 mV | 1260 mV | schematic |
| model_agreement | at most 15% | not measured | | | model not built |

![function bench at typical](doc/function_typical.png)

The plot comes from `make function` (the function bench at typical, schematic). VIN ramps to 3.0 V with EN high,
the load steps from 0.1 to 2 mA and back, and EN is taken low and high again. While VIN ramps, the gate is held at
VIN until the bias reports ready (READY), which happens near 2.4 V of VIN at every corner. Below about 1 V READY is
not yet defined, so the output rises to about 0.25 V before the hold takes over. The function bench prints the
highest output as vout_max_mv, which the row power_up_peak holds at 1320 mV or less.

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Running it

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45, Python 3 with pip, and `signoff`, the project's sign-off
command. signoff judges every row of the specification against fresh simulations. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make function` | installs the Python packages, runs the whole regulator at typical and writes doc/function_typical.png |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run signoff/rapldo.toml` whole |
| `make crossings` | runs the block and whole-regulator benches at five range crossings outside CI and writes doc/crossings_table.rst (doc/crossings.rst) |

`make test` is the command that CI (.ci/run) calls. On a clean clone with an empty HOME, the whole of .ci/run took 47 s on 8 cores (2026-12-25), of which the sign-off run took about 40 s.
While you work on one bench, `signoff sim signoff/rapldo.toml BENCH --corner typical` runs it alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | hand-written SPICE subcircuits, one block a file |
| bench/ | ngspice decks on the whole regulator; bench/block/ holds one deck for each block alone |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited here) and the pending list |
| crossings/ | the range crossings configuration, which includes the sign-off configuration and is not run by CI |
| tools/ | the wake-up extractor and the waveform plot |
| tests/ | unit tests of the extractor, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review, design notes, attempt records and plots |
