# The first sizes of the amplifier stage, from the design point of the architecture (Headroom sets N), kept as a fixed input of the stage tests.

[xo_amp]
length_um = 0.45
nmos_width_um = 400.0
nmos_fingers = 16
pmos_width_um = 800.0
pmos_fingers = 16
feedback_width_um = 0.5
feedback_length_um = 50.6
feedback_segments = 2
