kit = "sky130"
top = "myamp"
netlist = "netlists/detector.spice"
limits = "signoff/detector.limits.toml"

# CONDITIONS OF THE ROWS
[conditions]
gain_amplitudes_mv = [20, 200]
gain_frequency_mhz = 2
headroom_amplitude_mv = 200
headroom_frequencies_mhz = [1, 2, 10]
flatness_amplitude_mv = 100
flatness_frequencies_mhz = [1, 10]
ripple_amplitude_mv = 200
ripple_frequency_mhz = 1
small_amplitudes_mv = [20, 50]
settling_percent = 1
check_corners = ["tt_room", "ss_cold", "ff_hot"]
current_corner = "ff_hot"

# BUDGETS
# Output levels and the filter at tt_room, currents at ff_hot.
[budgets]
top_gap_v = 0.05
typical_output_200m_v = 0.7
highpass_khz = 100
gate_loss_percent = 3
replica_tone_mv = 20
ripple_mv = 2.5
settling_us = 40
reference_ua = 0.8
replica_ua = 0.4
avc_ua = 1.5
startup_sense_ratio = 2
gate_wiring_ff = 40

# TOLERANCES OF THE PREDICTION CHECK
[tolerances.absolute]
out_idle_v = 0.02
out_20m_v = 0.02
out_50m_v = 0.02
out_200m_v = 0.02
avc_min_v = 0.02

[tolerances.relative]
cg_mv_per_db = 0.05
drop_20m_mv = 0.25
drop_50m_mv = 0.25
flatness_mv = 0.25
flatness_200m_mv = 0.25
ripple_mv = 0.2
settling_us = 0.15
i_reference_ua = 0.1
i_startup_ua = 0.1
i_replica_ua = 0.1
i_avc_ua = 0.1

# Predicted sigma of a mismatch row's figure against its samples. The sigma of 40 samples scatters by
# about 11 percent, and a model off by a factor of 2 is caught.
[tolerances.sigma]
cg_mv_per_db = 0.4
avc_min_v = 0.4
