# First freeze of the CI loop run at tt on commit 1612dd8 (loop bench, schematic).
# The command log gives the set-up and the skews; the freezing edge, the slope bits, the hold's
# opening, C1's shape and the crossing-to-CLKOUT latency were read from the same run's waveforms
# (frz_r, frz_f, CKI, C1, C3, H3, OUT, CLKOUT and FB). The detector delay is the correction bench's
# of the same CI run at tt (1.0 mV/ps), and the LSBs are its hold bench's.

[setup]
frequency_hz = 2.0e9
duty = 0.5
band = 5
swing_mv = 242.13
offset_steps = 1
offset_step_ps = 44.38
tree_ps = 257.9
cki_lag_ps = 148.0
cki_duty = 0.494
# C1 over the CKI period from 11.086 ns, over its 230.1 mV swing, mean at 0
shape = [0.509, 0.398, 0.323, 0.264, 0.204, 0.145, 0.087, 0.029, -0.029, -0.086, -0.143, -0.201,
         -0.258, -0.315, -0.372, -0.436, -0.491, -0.386, -0.321, -0.261, -0.202, -0.144, -0.087, -0.030,
         0.027, 0.084, 0.140, 0.197, 0.253, 0.309, 0.364, 0.430]
bypass_latency_ps = 392.1
offset_codes = [7, 12]
# The auto-zero's walk flipped detector R at a held difference of -0.52 mV between its two frozen
# holds, so the pair's own offset is small; in the loop H1 tracks, and the codes' shifts stay in the
# held levels
detector_offsets_mv = [0.0, 0.0]
lsb_latency_mv = 1.031
lsb_offset_mv = 1.031
trip_ps = 32.5

[latency]
# FB rising edge at the pin to frz_r at half supply; the freeze-lag deck gave 33.04 ps
freeze_lag_ps = 28.7
detector_delay_ps = 30.0
# C1 crossing H3 to CLKOUT, less the offset step in use; H1 crossed 10.8 ps after C1, so the
# running hold's lag is part of it
crossing_to_clkout_ps = 160.3

[first_freeze]
# ARM is taken on an FB falling edge, so the second FB rising edge after ARM froze hold 3
freezing_rise_after_arm = 2
slope_r = 1
slope_f = 1
untrimmed_skew_rise_ps = 29.8
untrimmed_skew_fall_ps = 35.0
# Whole cycles from the freezing FB edge to the first FB edge at the new position
new_position_rise_cycles = 3
new_position_fall_cycles = 4

[relock]
trim_codes = [-23, -28]
align_cycles = 4
