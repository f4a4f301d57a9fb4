# stage sizes under the wrong section name
[xo_stage]
length_um = 0.45
