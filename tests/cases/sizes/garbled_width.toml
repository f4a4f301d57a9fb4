# stage sizes with a unit typed into the NMOS width
[xo_amp]
length_um = 0.45
nmos_width_um = "400u"
nmos_fingers = 80
pmos_width_um = 800.0
pmos_fingers = 80
feedback_width_um = 0.5
feedback_length_um = 25.3
feedback_segments = 4
