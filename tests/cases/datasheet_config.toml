include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gain_2k_margin"
about = "gain at 2 kHz within half the specification's band"
figure = "filter.gain_2k_db"
min = -0.25
max = 0.25
unit = "dB"

[[spec]]
name = "comparator_offset"
about = "comparator input offset with transistor mismatch"
figure = "calibration.comparator_offset_mv"
max = 1.0
unit = "mV"
samples = 20
statistic = "sigma"

[[spec]]
name = "bias_ok_trip"
about = "BIAS_OK trip point in per cent of the final bias current"
figure = "bias.ok_trip_percent"
min = 50
max = 95
unit = "%"

[[spec]]
name = "trim_step"
about = "trim step at OUT"
figure = "trim_core.step_mv"
unit = "mV"

[[spec]]
name = "comparator_decision_held"
about = "comparator decision held until the next strobe"
figure = "comparator.decision_held"
min = 1
