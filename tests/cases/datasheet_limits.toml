kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "gain_2k_typ"
about = "gain at 2 kHz, typical"
figure = "filter.gain_2k_db"
min = -0.5
max = 0.5
unit = "dB"
corners = ["tt"]
reason = "the whole filter on transistors at the typical corner alone"

[[spec]]
name = "gain_2k"
about = "gain at 2 kHz"
figure = "filter.gain_2k_db"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "atten_5k"
about = "attenuation at 5 kHz below the passband"
figure = "filter.atten_5k_db"
min = 32
unit = "dB"

[[spec]]
name = "ripple"
about = "passband ripple 100 to 3400 Hz, model with the corner's block parameters"
figure = "model.ripple_db"
max = 0.15
unit = "dB"

[[spec]]
name = "offset_trimmed"
about = "output offset after trim, model with mismatch offsets"
figure = "calibration.offset_trimmed_mv"
max = 8
unit = "mV"
samples = 2
corners = ["tt", "ff_cold"]

[[spec]]
name = "offset_untrimmed"
about = "output offset before trim, model with mismatch offsets"
figure = "calibration.offset_untrimmed_mv"
stretch = true
unit = "mV"
samples = 2
corners = ["tt", "ff_cold"]

[[spec]]
name = "wakeup"
about = "wake-up from power-down release, transistors without mismatch"
figure = "wakeup.wakeup_us"
max = 20
unit = "us"

[[spec]]
name = "idd_active"
about = "active supply current"
figure = "filter.idd_active_ua"
max = 260
unit = "uA"
corners = ["tt"]
reason = "the specification bounds active current at the typical corner"

[[spec]]
name = "idd_powerdown"
about = "power-down supply current at 125 C, fast corner"
figure = "powerdown.idd_pd_ua"
max = 10
unit = "uA"
corners = ["ff_hot"]
reason = "the specification bounds power-down current at 125 C on the fast corner"

[[spec]]
name = "noise"
about = "output noise 100 to 3400 Hz, estimated from .noise"
figure = "noise.noise_uvrms"
max = 100
unit = "uV"
stretch = true

[[spec]]
name = "wakeup_cal"
about = "wake-up including calibration, model"
figure = "model.wakeup_cal_ms"
max = 15
unit = "ms"
stretch = true

[[spec]]
name = "ota_phase_margin"
about = "phase margin of each OTA with its switched load"
figure = "ota.phase_margin_deg"
min = 60
unit = "deg"
