Stack model and sizer
=====================

Design
------

``begora size`` turns a case and the locked limits into a sizes file. It models the amplifier as N self-biased inverter stages stacked on one current, after §II-A of A Low-Power CMOS Crystal Oscillator Using a Stacked-Amplifier Architecture (eq. 3 to 5), with every device read from the gm/ID tables at each locked corner. The model and the stage sizes are begora/stack.py, the current source begora/source.py, the bias generator's sizes begora/bias.py, the predictions at every corner begora/predict.py, and the search begora/sizer.py.

A stage's feedback resistor carries no DC current, so its gate sits at its drain and both devices are diode-connected. Each device's VGS is the one at which it carries the stack current with VDS = VGS, found by secant steps in the logarithm of the current that run until a step is below 1 pV (see Reruns and resolution). The stage voltage is VGS of the NMOS plus VSG of the PMOS, and the stack voltage is the sum over the stages. The bottom NMOS has its body on its source. Each upper NMOS has its body on the substrate, so its VSB is the voltage of the stages below it. Each PMOS well sits a fraction of its own VSG below TOP, as the well divider sets it, or a fixed voltage below TOP, as the stack bench sets it.

The tables hold devices of 10 µm fingers. A wider finger needs a higher VGS at the same current per µm, by 16 mV for an NMOS finger of 62.5 µm at ss_cold, and its gm/ID is slightly lower. The model therefore reads each device at the VGS that carries its current in the tables, adds the VGS shift of a finger-width table (described under gm/ID tables) at the device's VSB, and scales its gm by that table's ratio of gm/ID. Where the well bias follows VSG, VSB is first found without the shift.

Small-signal network
--------------------

At the oscillation frequency the core is a nodal network of OUT, DRIVE, the gate and drain of every upper stage, and the TOP of every stage. Each device adds its gm, its gds, Cgd between gate and drain, Cgg − Cgd between gate and source and Cdd − Cgd between drain and source. Each stage adds its feedback resistor between gate and drain and its well divider from TOP to its drain. Each upper stage adds CCG from OUT to its gate and CCD from its drain to DRIVE. A decoupling capacitor CD runs from every stage's TOP to VSS, and the current source's gds loads the top of the stack. The network is reduced to a two-port at OUT and DRIVE.

The two-port gives the core's transconductance, the real part of y21, and its pin capacitances as a pi network. The margin is that transconductance over gm_crit of pierce.py, with the core's capacitances added to C1, C2 and C0. The pushing follows the pushing row's own method: Ceff = −1/(ω · Im Z) across the pins of the two-port with the board capacitors and C0, and f = fs (1 + Cm / Ceff)^½ at 0.9, 1.0 and 1.1 times the supply, with the current that the source gives at each. The slowest natural mode of the same network, with the board capacitors and C0 and the crystal's motional arm left open, bounds the self-bias loops.

The model leaves out the body transconductance and holds each well at its TOP at the oscillation frequency. On the schematic of the core, whose wells sit on high-impedance taps that the gates couple into, this puts the predicted margin 5 to 8 % below ngspice's (see Oscillator core xo_core). The drain junctions come from single-finger devices, whose drain area per µm is larger than that of a folded multi-finger device, so the drain capacitances are overestimated.

The current source is a long-channel PMOS whose gate the bias sets so that it gives the design current at VSD = VSG, as the bias generator's diode does. Its knee is the VSD at which it has lost 1 % of that current. At a given supply the stack carries the current at which the source's current at VSD = VDD − stack voltage equals the stack's own.

Rules
-----

The sizer holds these rules of the architecture (Headroom sets N, Device count and simulation cost, Sizing method, Benches) and of its review (findings 16 and 17), and the kit's limit on MIM. Each is checked on the final sizes, at every corner where it depends on one.

=============================================  ==============================================================
rule                                           limit
=============================================  ==============================================================
gm margin with the current the source gives    at least 3 at every corner (``gm_margin``)
stack current                                  at most 100 µA (``core_current``)
headroom at each corner's own supply           source VDS at least 0.25 V and at least its knee
headroom at 2.82 V, ss_cold, ss_hot, sf_cold   source VDS at least 0.15 V, margin at least 1.5 (``gm_margin_low``)
predicted pushing                              at most 1.0 ppm at every corner (``pushing``)
gate resistance of every device                Rg · gm at most 0.1, gate contacted at one end
self-bias loops and the well filter            time constant at most 100 cycles
feedback resistors across the pins             loss at most 2 % of Rm at the lowest rhigh
high-pass corner of CCG                        at least 50 times below the oscillation frequency
well divider                                   at most 1 % of the stack current
well swing                                     under 20 % of the drain swing
forward bias of the well                       at most 0.45 V
MIM of the whole block                         at most 174,800 µm², the kit's MIM.gR for a chip
=============================================  ==============================================================

The limits come from the limits file where it holds them. The sizer reads the minimum of ``gm_margin``, the maximum of ``core_current``, the minimum, supply and corners of ``gm_margin_low`` and the maximum and supply of ``pushing``, and stops with the row's name when one is missing.

M² · δ, with M the largest margin and δ the largest gm change over the supply in percent, is printed as a cross-check of the pushing and does not gate.

Choices
-------

Within those rules the sizer makes these choices.

======================  ======================================================================================
item                    choice
======================  ======================================================================================
candidates              N from 1 to 4, L of 0.45 or 0.5 µm, NMOS width 100 to 400 µm, PMOS 1 to 2.5 times it
well divider            ten equal rhigh segments, tapped at the tenth of VSG,p nearest 0.4 V at ss_cold
divider resistance      0.9 % of the stack current at every corner
feedback resistance     loss of 1.8 % of Rm at the lowest rhigh of the seven corners
feedback segments       two or more, each no longer than the two rows and the channel of the stage
CCG and CCD             19 times the upper stage's gate and drain capacitance, so 5 % of the signal is lost
CD                      its admittance 5 times the conductance of the devices on that TOP
CFBB                    a well swing of 15 %
current source          L = 4 µm, the narrowest width whose knee lies at 0.2 V or below at every corner
capacitor steps         0.5 pF, and 0.1 pF for CFBB
rhigh at a corner       an ngspice .op of 100 µm of the kit's model at the corner's resistor corner and
                        temperature, against the kit's formula
stack current           the source's current at the bias generator's PBIAS, from an ngspice .op of xo_bias at the
                        corner and supply, where it meets the stack's own voltage
output buffer           its estimated input load added to the board's C1
======================  ======================================================================================

The bias generator sets the design current at tt, and its operating point gives the current at every other corner and supply, so the change of the stack's gm over the supply is that of the bias and the source together (see Bias generator xo_bias).

Procedure
---------

For each N the sizer first checks that the stack can fit at all: if the stack at ss_cold already leaves less than 0.25 V at 1 µA, that N is reported as not fitting. It then finds, for every candidate stage, the least current whose margin reaches 3 at every corner, by bisection in the logarithm of the current. The finger widths of each candidate follow the gate-resistance rule from the gm of the previous step. The candidates are taken in order of current, and for equal currents the smaller devices and then the shorter channel come first.

For the first five candidates in that order the sizer sets the divider tap, finds the least current again with that tap, rounds the current up to 10 nA and sizes everything else. It then predicts every corner with the current that the source delivers there, raises the design current where a margin falls below 3, and checks every rule. The first candidate that holds them all is that N's design, and the design with the least current among all N is written. The sizes file records each N's outcome.

A case that no N serves within the core current stops with a message that names ``core_current`` and the best worst-corner margin reached at 100 µA, and writes nothing. For a copy of the 39.25 MHz record with Rm = 400 Ω (tests/cases/sizer/xtal_39m25_rm400.toml) the best is N = 2 with a worst-corner margin of 0.756.

A case for which two stages miss a rule gets one stage. For a copy of the 39.25 MHz record with Rm = 30 Ω (tests/cases/sizer/xtal_39m25_rm30.toml), two stages need feedback resistors whose self-bias loop takes 106 cycles at sf_cold, past the bound of 100, and the sizer picks N = 1 at 45.60 µA. The sizes file of a single stage gives CCG and CCD as zero and holds no high-pass ratio, since there is no gate coupling to divide by, and ``begora views`` and ``begora benches`` write a core of one stage without CCG and CCD and its margin bench.

Where each N misses a rule of its own, the sizer stops and names every miss. For a copy with Rm = 50 Ω (tests/cases/sizer/xtal_39m25_rm50.toml), one stage draws 117.25 µA at ff_hot, of which the bias generator draws 11.68 µA, and 103.15 µA at fs_hot, against the 100 µA of ``core_current``. Two stages leave the source 0.131 V at 2.82 V and ss_cold, below the 0.15 V that it needs. With Rm = 60 Ω (tests/cases/sizer/xtal_39m25_rm60.toml) no N serves: two stages still miss the headroom, and one stage reaches a worst-corner margin of 2.934 at 100 µA. The figures of these copies come from ``python -m begora size CASE signoff/xo39m25.limits.toml`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512.

tests/test_one_stage.py sizes the copy with Rm = 30 Ω, writes and netlists its views and runs its margin bench at tt, and it checks the stops of the copies with Rm = 50 Ω and 60 Ω. Its two tests that expect one stage from the copy with Rm = 50 Ω date from before the bias generator's current was counted. They stay in as expected failures and are listed as begora:miss rows in signoff/pending.

Results
-------

The sizes of both designs below come from ``make sizes`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, which wrote build/sizes/xo39m25.toml and build/sizes/xo24m.toml, committed as designs/xo39m25/sizes.toml and designs/xo24m/sizes.toml. Both choose N = 2.

================================  ==================================  ==================================
item                              xo39m25                             xo24m
================================  ==================================  ==================================
stack current                     32.73 µA                            22.46 µA
stage NMOS                        250 µm in 4 fingers, L = 0.45 µm    200 µm in 3 fingers, L = 0.45 µm
stage PMOS                        375 µm in 4 fingers, L = 0.45 µm    300 µm in 3 fingers, L = 0.45 µm
feedback resistor                 2 × 159.1 µm of rhigh, 941 kΩ       4 × 107.5 µm of rhigh, 1.27 MΩ
CCG, CCD, CD                      16 pF, 7 pF, 37 pF                  12.5 pF, 6 pF, 42.5 pF
well divider                      tap 8 of 10, 1.85 MΩ                tap 8 of 10, 2.68 MΩ
CFBB                              0.7 pF                              0.6 pF
current source                    320 µm in 16 fingers, L = 4 µm      220 µm in 11 fingers, L = 4 µm
N = 1                             holds with 63.25 µA                 holds with 43.57 µA
N = 3 and N = 4                   do not fit at ss_cold               do not fit at ss_cold
================================  ==================================  ==================================

Predictions of xo39m25 at every corner:

.. include:: generated/xo39m25_corners.rst

Predictions of xo24m at every corner:

.. include:: generated/xo24m_corners.rst

The weakest corner is ss_hot, where the margin is 3 by construction. The headroom binds at 2.82 V and ss_cold, where the source keeps 0.160 V of the 0.15 V it needs. The largest predicted pushing is 0.184 ppm, at ss_cold.

Against the drawn stage
-----------------------

The stage xo_amp is drawn from designs/xo39m25/sizes.toml, and the stack bench runs two extracted stages on an ideal current source with each well 0.4 V below its TOP (see Amplifier stage xo_amp). The table puts the model, first, beside the extracted bench, second. The bench figures are those of ``signoff run signoff/xo39m25.toml`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, collected into tests/cases/stack/xo39m25_stack_bench.toml by ``make stack-bench``. The gm is that of one stage at 40 µA and 39.25 MHz.

.. include:: generated/xo39m25_stack_model.rst

The model reads the stack within 1 mV and the gm within 0.5 %. A unit test holds tt and ss_cold within 60 mV and 10 %.

Two misses were found on the way and mended in the tables. With the tables' 10 µm fingers alone, the model read the stack at 40 µA and ss_cold 32 mV below the extracted 2.736 V of a stage with 50 µm and 75 µm fingers. A schematic of the same stage in ngspice gave 2.736 V with its drawn fingers and 2.701 V with 10 µm fingers, so the difference was the finger width, and the finger-width table now carries it. The tables' VSB axis then had steps of 0.25 V, and at 0.4 V of forward bias on the PMOS well at ss_cold the lookup read gm/ID 8.5 % above a direct ngspice .op, because the current changes by a factor of 20 over the last step. The forward side is now swept in 0.1 V steps, and a unit test holds that point within 2 %. After both, the model still read the stack 7 mV low and the gm 1 to 2 % high at the cold corners. A schematic of the stage in ngspice with its drawn fingers gave the extracted figures within 0.3 %, so the wiring was not the cause. The finger-width table then shifted VGS at a body on the source only, and it now also holds the ratio of gm/ID against the 10 µm finger and a VSB axis.

Power analysis
--------------

For the chosen stage at every N from 1 to 4, the analysis finds the stack current that gives a margin of 3 at tt and at ss_hot, each alone, like Fig. 2 of the paper. The stage keeps its widths, its fingers follow the gate-resistance rule at each N, and the coupling capacitors follow their rules rather than the rounded values of the design, so N = 2 needs slightly more than the design current. The square-law trend 1/N² and the weak-inversion trend 1/N are drawn from each corner's N = 1 figure. The stack voltage at ss_cold is taken at the larger of the two currents and fits when it leaves 0.25 V of 2.97 V.

.. include:: generated/xo39m25_power.rst

.. figure:: generated/xo39m25_power.png

   Stack current for a margin of 3 against N for xo39m25, drawn by ``begora document`` from the [[power]] rows of designs/xo39m25/sizes.toml.

The stages run near weak inversion, at about 0.1 µA per µm, where gm/ID hardly changes with the current. The total gm is then nearly proportional to N times the current, and the current follows 1/N rather than the paper's 1/N², while each added stage also adds its gate capacitance on OUT. N = 3 and N = 4 do not fit at ss_cold. N = 4 needs an upper NMOS body more than 3.5 V below its source at ss_hot and at ss_cold, beyond the tables and beyond any corner's supply.

N = 1 needs 66.0 µA at ss_hot when the current does not change over the corners. The sizer's choice of N counts the bias generator, which gives the stack 1.28 times its tt current at ff_hot and draws about 9 µA of its own, and N = 1 still holds for xo39m25 with 63.25 µA. The sizer does not choose it, because N = 2 needs half its current. For the copy with Rm = 50 Ω under Procedure it no longer holds, and the sizer stops.

The 24 MHz design gives the same picture:

.. include:: generated/xo24m_power.rst

Pushing
-------

The stack's gm changes by at most 0.60 % over the supply, at sf_cold, through the bias generator's PBIAS and the output conductance of the 4 µm source. The full network turns that into 0.184 ppm at ss_cold. Before the bias was modelled, the source alone gave 0.34 % and 0.103 ppm, and the ideal transconductor of pierce.py fed with the same real gm and pin capacitances at each supply gave 0.040 ppm. The rest comes from what a pi network of capacitors and a real gm leaves out: the phase of the upper stage's transconductance through CCG, CCD and CD, and the losses of the feedback resistors, the divider and the devices' conductances, all of which move with the current.

The cross-check M² · δ ≤ 139 assumes the ideal transconductor and is therefore not conservative for this core. The sizer's test pair shows it. A source of L = 0.6 µm at 34.0 µA and 34.2 µA gives a predicted spread of 0.997 ppm and 1.004 ppm at ss_cold, while M² · δ is about 58. The rule that gates is the predicted spread.

Checks
------

=========================================  =====================================================================
figure                                     compared with
=========================================  =====================================================================
stack voltage and stage gm                 the extracted stack bench, at tt and ss_cold
finger-width shift                         two diode-connected NMOS in ngspice, within 2 mV
pin network, margin, Ceff and frequency    hand calculations of a one-stage network and of pierce.py
predicted pushing                          ngspice .ac of the same small-signal network, within 2 %
feedback loss                              G / (ω Cs)², with Cs = C0 + C1 C2 / (C1 + C2)
slowest natural mode                       the closed-form roots of a two-node network's quadratic
gate resistance                            7 Ω/sq × W / L / 3 over the fingers
source knee                                an ngspice DC sweep of the source, within 10 mV
current and source VDS at 2.82 V, ss_cold  an ngspice .op of the stack, source and dividers as kit devices
well swing                                 an ngspice .ac of one stage's PMOS with CFBB and the divider
=========================================  =====================================================================

At 2.82 V and ss_cold the ngspice stack draws 32.37 µA and leaves 0.163 V for the source, against 32.46 µA and 0.163 V in the sizes file, and the test allows 2 % and 20 mV. The well swing is estimated as the drain junction over the junctions on both sides and CFBB, and so leaves out the gate-to-body capacitance, which holds the well too. At ss_cold the ngspice .ac gives 10.6 % for a PMOS of one finger, whose junctions per µm are the tables', and 6.0 % for the drawn four fingers, against the model's 13.9 %. The estimate is therefore high, and CFBB larger than it needs to be.

The tests also hold the headroom just past 0.25 V at 2.97 V and just past 0.15 V at 2.82 V, the two pushing designs above, the choice of the least current among unequal candidates given in both orders, the impossible case, the one-stage case, and reruns of both designs to the committed bytes, for xo39m25 also with numpy's dispatch held to its baseline. On 2026-12-24, on one core of an 8-core AMD EPYC virtual machine without AVX-512, ``begora size`` took 72 s for xo39m25 and 41 s for xo24m.
