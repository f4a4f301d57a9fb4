# A copy of the 39.25 MHz case with Rm lowered to 30 ohm. Two stages then need feedback resistors whose slow
# loop exceeds 100 cycles at sf_cold, so the sizer picks one stage, within core_current.

[crystal]
name = "xtal_39m25"
frequency_hz = 39.25e6
load_capacitance_f = 8.0e-12
motional_resistance_ohm = 30.0
motional_capacitance_f = 4.0e-15
motional_inductance_h = 4.112291e-3
shunt_capacitance_f = 1.5e-12

[board]
c1_f = 12.0e-12   # OUT, the amplifier input
c2_f = 15.0e-12   # DRIVE, the amplifier output

[supply]
nominal_v = 3.3
tolerance = 0.10

[temperature]
min_c = -30.0
max_c = 80.0
