# stage sizes with length_um left out
[xo_amp]
nmos_width_um = 400.0
nmos_fingers = 80
pmos_width_um = 800.0
pmos_fingers = 80
feedback_width_um = 0.5
feedback_length_um = 25.3
feedback_segments = 4
