phase_noise_dbc = -80.0
offset_hz = "100 kHz"
pushing_hz_per_v = 80.0e6
share_db = 6.0
