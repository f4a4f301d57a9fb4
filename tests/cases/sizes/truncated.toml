# stage sizes cut off in the middle of a line
[xo_amp]
length_um = 0.45
nmos_width_um = 400.0
nmos_fing
