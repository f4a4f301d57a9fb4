Case, crystal and critical gm
=============================

Design
------

A case is the input of every design. It holds the crystal record, the capacitance outside the block on each crystal pin, the supply and the temperature range, and ``begora/case.py`` reads it. The crystal is the Butterworth-Van Dyke model of ``begora/crystal.py``, a motional arm of Lm, Cm and Rm with the shunt capacitance C0 across it. The Pierce network of the core is in ``begora/pierce.py``. Its equations follow A Low-Power CMOS Crystal Oscillator Using a Stacked-Amplifier Architecture, §II-A, whose C3 is the crystal's C0 here.

``python -m begora case tests/cases/xtal_39m25.toml`` reads a case and prints the crystal's derived figures.

Fields of a case
----------------

============  ==========================  ===============================================
section       field                       meaning
============  ==========================  ===============================================
crystal       name                        name of the record
crystal       frequency_hz                rated frequency at the rated load, 1 to 100 MHz
crystal       load_capacitance_f          rated load capacitance CL
crystal       motional_resistance_ohm     Rm, the largest ESR, used for every margin
crystal       motional_capacitance_f      Cm
crystal       motional_inductance_h       Lm
crystal       shunt_capacitance_f         C0
board         c1_f                        whole capacitance from OUT, the amplifier input,
                                          to VSS outside the block, with the board
                                          capacitor, traces, pad, ESD devices and package
                                          together
board         c2_f                        whole capacitance from DRIVE, the amplifier
                                          output, to VSS outside the block, with the same
                                          parts together
supply        nominal_v                   nominal supply
supply        tolerance                   relative tolerance of the supply
temperature   min_c, max_c                temperature range in °C
============  ==========================  ===============================================

Every field is required, and a section or field that is not in this table is refused. Capacitances, resistance, inductance and the supply must be numbers above zero, the tolerance lies between 0 and 1, and the range of temperature must rise. A case that breaks one of these rules stops ``begora`` with a message that names the file and the field, and nothing is written.

The record must also agree with itself. The load frequency fs · (1 + Cm / (C0 + CL))^½, with fs = 1 / (2π (Lm Cm)^½), must equal frequency_hz within 1 ppm. A record whose Lm is mistyped in its sixth digit fails this check. In the 39.25 MHz record that digit moves the load frequency by 1.14 ppm.

Derived figures
---------------

These figures are printed by ``python -m begora case`` for the two locked records.

===================  ==================  ==================
figure               xtal_39m25          xtal_24m
===================  ==================  ==================
series frequency     39,241,736.4 Hz     23,996,788.4 Hz
load frequency       39,249,997.0 Hz     24,000,002.1 Hz
off the record       −0.077 ppm          +0.085 ppm
quality factor       25,348              36,846
pulling at CL        −22.15 ppm/pF       −11.95 ppm/pF
===================  ==================  ==================

Pulling is d(ln f)/dCL at the rated load, −Cm / (2 (C0 + CL) (C0 + CL + Cm)).

Critical gm
-----------

With C1 and C2 the total capacitance on OUT and DRIVE, the case's and the core's together, the critical transconductance of the core is

.. math::

   g_{m,crit} = \omega^2 R_m \frac{(C_1 C_2 + C_0 (C_1 + C_2))^2}{C_1 C_2}

and the gm margin is the core's effective transconductance over this value. ω is 2π times the record's frequency.

The negative resistance across the pins is the paper's eq. 2 before its approximation,

.. math::

   R_N = -\frac{g_m C_1 C_2}{g_m^2 C_0^2 + \omega^2 (C_1 C_2 + C_2 C_0 + C_0 C_1)^2}

and it equals the real part of the impedance Z that ``pin_impedance`` solves from the nodal equations of the pins with an ideal transconductor. The unit tests hold the two within 1e-9 from a margin of 0.5 to 10. At the critical gm, RN lies within 0.1 % of −Rm, the part that the gm² C0² term of the denominator adds.

Series capacitance and pushing
------------------------------

The motional arm sees the series capacitance Ceff = −1 / (ω · Im Z), with Z taken across the pins with C0, the board capacitors and the core, and it oscillates at fs · (1 + Cm / Ceff)^½. The pushing row of the specification is the spread of this frequency over the supply.

Two other readings are wrong, and the unit tests keep them as cases. Reading Im(Y)/ω of the core alone as a load capacitance, with f = fs · (1 + Cm / (2 (C0 + CL))), spreads the frequency about five times too much. Taking the series capacitance of the core alone and adding C0 shows no spread at all.

Hand calculations
-----------------

The unit tests in ``tests/test_pierce.py`` hold these figures for the 39.25 MHz record with the board capacitors alone (C1 = 12 pF, C2 = 15 pF, C0 = 1.5 pF, Rm = 40 Ω).

=============================================  ===========  ========================
figure                                         hand value   tolerance of the test
=============================================  ===========  ========================
critical gm                                    0.6571 mS    0.1 %
Ceff at gm = 0, C0 + C1 C2 / (C1 + C2)          8.167 pF     0.1 %
Ceff at three times the critical gm            8.061 pF     0.1 %
spread for ±3 % of gm at a margin of 3         0.384 ppm    0.005 ppm
the same read from Im(Y)/ω of the core         2.04 ppm     0.01 ppm
=============================================  ===========  ========================

The planted fault ``sum_for_product`` puts C1 + C2 in place of C1 · C2 in the denominator of the critical-gm equation. Signoff's faults check applies it to a copy of the project and requires ``tests/test_pierce.py`` to fail there, first of all on the critical gm of 0.6571 mS.
