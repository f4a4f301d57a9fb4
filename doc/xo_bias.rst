Bias generator xo_bias
======================

Design
------

xo_bias sets the stack current through PBIAS, the gate of the core's current source. It is a constant-gm generator after §III and Fig. 7 of A Low-Power CMOS Crystal Oscillator Using a Stacked-Amplifier Architecture, cascoded on both mirrors, with the paper's area-efficient active-RC low-pass on its output (eq. 10 and 11), a start-up branch and switches for EN and FAST.

The loop pairs the diode-connected NMOS MN1 with MN2, which is four units wide and has the rppd resistor RB in its source. A PMOS mirror MP1 and MP2 closes the loop. MP2 is the diode, and each PMOS unit is one finger of the core's current source, so the source copies MP2 with its finger count as the ratio. In weak inversion the loop holds I = n·UT·ln 4 / R, which makes the gm of MN1 equal to ln 4 / R. The cascodes MN1C, MN2C, MP1C and MP2C hold the mirror devices' drains near 0.3 V from their sources, so the current barely moves with VDD. Their gates come from the weak diodes MN3 and MP4, fed by the half-size mirror branches MP3 and MN4.

The low-pass lies between the PMOS mirror's gate and PBIAS. The triode PMOS M3, 0.5 µm wide and 100 µm long, is its resistor. Its gate sits one VSG of the reference MPB below MPA, a replica of the PMOS diode, so M3 has the VSG of MPB and conducts like MPB's source transconductance scaled by the two devices' W/L. That is eq. 11 of the paper:

    RON3 = (W/L)_MPB / (W/L)_M3 / (n · gm_MPB),  with n = 1 + gmb/gm of MPB

The capacitor CLPF runs from PBIAS to the drain of MA, a PMOS half unit with its gate on PBIAS and the long diode ML as its load. MA's gain A multiplies CLPF, and eq. 10 gives the corner

    f_LPF = 1 / (2π (1 + A) RON3 CLPF)

FAST high turns on MF, a PMOS switch across M3, so the bias settles in microseconds instead of milliseconds.

EN low turns every branch off. ME1 pulls the mirror's gate and ME2 pulls PBIAS to VDD, and ME3 pulls the NMOS gate to VSS through the inverter MIE1 and MIE2. The current source in the core then carries no current.

A constant-gm loop also rests at zero current. The start-up works in DC. The long PMOS MS1, on while EN is high, pulls the node START up with tens of nA, and MS2, a mirror of MN1, pulls it down once the loop conducts. While START is high, MS3 pulls the PMOS mirror's gate down and MS5 pulls the PMOS cascodes' gate down. MS5 is needed because the cascode gate's own branch is fed by the loop. Without it, the enable bench on the first version of the cell, run by ngspice at ss_cold on its schematic on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, rested with START high, the cascode gate near VDD and both branches starved, while PBIAS sat at 1.2 V and the stack drew 195 µA. MS4 holds START low while EN is low.

Ports
-----

=====  ==========================================================
port   function
=====  ==========================================================
VDD    supply of the generator and the low-pass
VSS    ground, substrate and the rppd bodies
EN     high enables the generator, low gives zero current
FAST   high bypasses the low-pass's triode resistor
PBIAS  gate of the core's current source
=====  ==========================================================

Sizing
------

``begora size`` sizes the bias after the current source, for each candidate current. The PMOS unit is one finger of the source, 20 µm wide and 4 µm long for xo39m25, and the mirror ratio is the source's 16 fingers. The resistor is four rppd segments 1 µm wide. Their length is found by secant steps on an ngspice .op of the cell at tt until PBIAS is the gate at which the source carries the design current by the gm/ID tables, and it is then rounded down to 0.05 µm, so that the current is not less. The other devices have fixed sizes, which suit unit currents near 2 µA.

CLPF is the smallest value on a 0.1 pF step that brings the corner of eq. 10 to 60 Hz at every corner, with A, RON3 and the kit's MIM capacitance at that corner. The target lies below the plan's 100 Hz because the hand estimate of eq. 10 and 11 reads the corner low. In an ngspice .op at tt of an earlier sizing, run on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, M3's own gds gave a resistance 18 % below the hand value of RON3.

The sizer then reads the bias at every corner and supply that it predicts, from one ngspice run per corner with an .op at 2.97, 3.3 and 3.63 V and at 2.82 V where gm_margin_low applies. The stack current is where the source, with its gate at the simulated PBIAS, meets the stack's own voltage. The sizes file gives PBIAS's VSG as source_gate_v, the bias's own current as bias_ua, the VDD current of the whole block as core_ua, and the corner of eq. 10 as lowpass_hz. Because rppd has a negative temperature coefficient, the generator's current moves little with temperature, and the stack current that designs/xo39m25/sizes.toml predicts lies between 28.5 µA at sf_cold and 42.0 µA at ff_hot.

Schematic
---------

designs/xo39m25/xo_bias.sch is generated by ``begora views`` from the device list of begora/bias.py and netlisted by xschem. The sizer simulates the subcircuit that begora/bias.py writes from the same list, and a test holds the two netlists equal line by line.

Layout
------

begora/layout/xo_bias.py draws the cell on klayout.db with the SG13_dev PCells, from the same device list as the schematic. The NMOS devices and the rppd segments lie in rows at the bottom and the PMOS devices in rows above them in one n-well tied to VDD. Each mirror's devices sit side by side in one orientation, and every device is folded into fingers of at most 10 µm, so that the tap strip beside each row lies within LU.a and LU.b of all its diffusion. CLPF lies over the rows. The placer, the tracks and trunks, the taps and the capacitor's landing are begora/layout/rows.py, which draws the output buffer too. A closed ptap1 ring on VSS surrounds the cell, and VDD, EN, FAST and PBIAS are pins on Metal4 at the top edge, with VSS on the ring's Metal1. ``make layout`` writes build/gds/xo_bias.gds, and a rerun gives the same bytes.

In the signoff run of this change the cell passed DRC, LVS with 36 devices and 5 ports, and PEX. It measures 122.96 µm by 62.58 µm, 7,695 µm², with 681 fF of extracted wiring.

Results
-------

The low-pass bench drives an AC current into PBIAS with EN high and reads the corner of the impedance, first with FAST low and then with FAST high. Its rows are bias_lowpass, at most 100 Hz, and bias_bypass, at least 10 kHz, and signoff judges both on the extracted cell. The table of the block's rows in :doc:`xo39m25` gives both at every corner beside the hand value of eq. 10. In the run of ``signoff run signoff/xo39m25.toml`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512 that first judged the drawn core, the extracted cell gives 50.2 Hz at tt against 43.4 Hz by hand. The unit test of begora/bias.py runs the bench at tt on the schematic, which gives 50.4 Hz, and holds it within 30 % of the hand value, so a factor of two in either RON3 or 1 + A fails.
