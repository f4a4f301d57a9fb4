# A copy of the 24 MHz case with Rm lowered to 50 ohm. Two stages run at a lower current than for the record, and
# the well-bias divider's segments grow longer than the amplifier stage is tall.

[crystal]
name = "xtal_24m"
frequency_hz = 24.0e6
load_capacitance_f = 10.0e-12
motional_resistance_ohm = 50.0
motional_capacitance_f = 3.0e-15
motional_inductance_h = 1.466266e-2
shunt_capacitance_f = 1.2e-12

[board]
c1_f = 15.0e-12   # OUT, the amplifier input
c2_f = 18.0e-12   # DRIVE, the amplifier output

[supply]
nominal_v = 3.3
tolerance = 0.10

[temperature]
min_c = -30.0
max_c = 80.0
