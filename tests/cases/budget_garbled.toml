phase_noise_dbc = -80.0
offset_hz = 100.0e3 Hz
pushing_hz_per_v = [80.0e6
