# Crossings table test configuration
[library]
parasitics = "c"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.7
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.3
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "bias_block_startup"
figure = "bias_block.t_start_us"
max = 0.4
unit = "us"
about = "Bias block alone: EN to 90% of the tail mirror current"

[[spec]]
name = "ota_block_gain"
figure = "ota_block.gain_db"
min = 40
unit = "dB"
about = "OTA alone: DC gain, FAST low and high"

[[spec]]
name = "ota_block_headroom"
figure = "ota_block.v_tail_min_mv"
min = 0
unit = "mV"
about = "OTA alone: tail drain margin above saturation, FAST low and high"

[[spec]]
name = "wake_up"
figure = "wake.t_wake_us"
max = 3.0
unit = "us"
about = "Enable to output within 2% of final at 1 mA"

[[spec]]
name = "wake_up_target"
figure = "wake.t_wake_us"
max = 1.5
unit = "us"
stretch = true
about = "Enable to output within 2% of final at 1 mA"

[[spec]]
name = "output_error"
figure = "regulation.error_mv"
max = 40
unit = "mV"
samples = 30
about = "Output within 40 mV of 1.200 V over 0.1 to 2 mA, mean plus three sigma of mismatch"

[[spec]]
name = "quiescent"
figure = "quiescent.iq_ua"
max = 70
unit = "uA"
corners = ["typical"]
about = "Quiescent current, load excluded, enabled"
