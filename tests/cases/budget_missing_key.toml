phase_noise_dbc = -80.0
offset_hz = 100.0e3
share_db = 6.0
