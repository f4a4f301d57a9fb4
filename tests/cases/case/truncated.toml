# The 39.25 MHz record cut off in the middle of its crystal section.

[crystal]
name = "xtal_39m25"
frequency_hz = 39.25e6
load_capacitance_f = 8.0e-12
motional_resistance_ohm = 40.0
motional_capacitance_f = 4.0e-15
shunt_capacitance_f = 1.5e-
