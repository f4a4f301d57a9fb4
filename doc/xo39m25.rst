Oscillator block xo39m25
========================

Design
------

xo39m25 is the whole oscillator: the core xo_core, its bias generator xo_bias and the output buffer xo_buf. PBIAS joins the bias to the core's current source, and OUT feeds both the core's gates and the buffer's input. The buffer has its own supply VDDB, 2.97 to 3.63 V, so the current into VDD is the core's and the bias's alone. Its schematic, designs/xo39m25/xo39m25.sch, is generated, and begora/layout/xo39m25.py draws the block from the three drawn cells, so signoff judges the specification's rows on the extracted block.

The specification's rows hold with the case's C1 and C2 as Case, crystal and critical gm defines them, the whole capacitance on OUT and on DRIVE outside the block. The board capacitors must therefore be smaller than C1 and C2 by the share of the traces, pads, ESD devices and package.

Ports
-----

=====  =========  ==============================================================  ======================
port   direction  function                                                        pin
=====  =========  ==============================================================  ======================
VDD    supply     core and bias                                                   Metal4, top edge
VDDB   supply     supply of the output buffer, 2.97 to 3.63 V                     Metal4, top edge
VSS    ground     substrate and return                                            Metal1, top edge
EN     input      high enables bias, stack and buffer, low gives zero current     Metal4, top edge
FAST   input      high bypasses the bias low-pass during start-up                 Metal4, top edge
OUT    analog     crystal pin at the amplifier input                              Metal4, left edge
DRIVE  analog     crystal pin at the amplifier output                             Metal3, left edge
CLK    output     square clock on VDDB                                            Metal4, top edge
=====  =========  ==============================================================  ======================

Output buffer
-------------

xo_buf squares OUT into CLK. OUT reaches the first inverter through CIN, a 12 µm square cap_cmim, and two rhigh segments of 100 µm self-bias that inverter at its trip point. The inverter's NMOS has a foot switch on EN. A NAND of its output with EN and an output inverter follow, so CLK rests low while EN is low and no branch conducts. The first inverter's devices are 2 µm long, and the NAND's input pair 1 µm, because both rest at their trip points while OUT is still.

The buffer loads OUT with CIN in series with the first inverter's gates, whose oxide capacitance is doubled for the Miller part. begora/buffer.py estimates 18 fF, and the sizer adds it to the board's C1 in every prediction. With OUT still, the current bench of the run below reads 18 µA from VDDB at ss_hot and 60 µA at ff_cold.

begora/layout/xo_buf.py draws the cell, 127.49 µm by 30.16 µm, with the rows of begora/layout/rows.py that also draw xo_bias. RF1 and RF2 lie across it in rows of their own, while the NMOS devices beside RF1, the PMOS devices above them in one n-well on VDDB and CIN over that well sit at the right next to the Metal4 trunks, so that no device's track runs along a segment. A closed ptap1 ring on VSS surrounds the cell, and VDDB, EN, OUT and CLK are pins on Metal4 at the top edge, with VSS on the ring's Metal1.

Signoff's drawn checks passed on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, in ``signoff run CONFIG --only drc,lvs,pex`` with a configuration that lists xo_buf alone.

=====  ==========================================  ====
check  result                                      time
=====  ==========================================  ====
drc    no violation                                10 s
lvs    12 devices and 5 ports match                1 s
pex    122.1 fF and 166 resistors of wiring        9 s
=====  ==========================================  ====

Layout
------

begora/layout/xo39m25.py draws the block with klayout.db, and ``make layout`` writes it to build/gds/xo39m25.gds. The cells are placed, not redrawn. The generator builds xo_core, xo_bias and xo_buf with their own generators, copies each into the block under its own name and places one instance of each. A rerun writes the same bytes.

The core fills the lower part of the block with its crystal pins on the left edge. The bias lies above the core's right end, mirrored so that its pins face down, and the buffer lies above the core's left end, turned half round so that its pins face down as well with OUT nearest the left edge. A channel 6 µm high between the core and the two cells holds the wiring, in rows on Metal3 with drops on Metal4. The risers to the pins at the top edge climb in the room between the buffer and the bias, the buffer's next to the buffer and the bias's next to the bias. A closed ptap1 ring on VSS surrounds the block, and Metal1 fills the gaps between it and the rings of the core and the bias along their shared sides.

The bias is placed so that its PBIAS trunk lies right above the core's PBIAS pin, and PBIAS is one straight Metal4 wire 1 µm wide across the channel. VSS strips on Metal4 run on both sides of it, and a VSS plate on Metal3 lies under it and reaches the right side of the block's ring. The crystal pins are at the other end of the block.

VDDB leaves the buffer along the top row of the channel and climbs to its pin 215 µm from the VDD pin. The buffer's VSS returns on a Metal1 wire 2 µm wide that runs under VDDB to a Metal1 strap, which climbs beside the VDDB riser to the VSS pin and also ties the core's ring to that pin. The bias's VDD runs along the same row from the other end, with a drop 2 µm wide to the core's VDD pin. EN runs the length of the channel from the buffer to the bias on the bottom row, and FAST runs from the bias to its riser.

OUT and DRIVE continue the core's bands to the left edge, OUT on Metal4 and DRIVE on Metal3. OUT also climbs the left margin on Metal4, 1 µm wide, and crosses the end of the channel into the buffer's input. Nothing else runs in the left margin above DRIVE, and CLK runs from the buffer along the channel away from OUT.

Signoff's drawn checks of the block come from the run under Results. Each time is that of the whole check over all five cells.

=====  =====================================================  ====
check  result for xo39m25                                     time
=====  =====================================================  ====
drc    no violation                                           60 s
lvs    92 devices and 8 ports match, in the configuration's   10 s
       port order
pex    1,988 fF and 1,981 resistors of wiring                 56 s
=====  =====================================================  ====

The block's ring measures 479.34 µm by 299.65 µm, and signoff's area of the block is 143,681 µm², against the stretch row's 88,200 µm². The three cells alone take 119,043 µm², so no placement of them meets that row.

Benches
-------

Each locked row of the block maps to one bench, generated by ``begora benches`` into build/benches/xo39m25 and committed under designs/xo39m25/benches. Every bench that runs the whole block ties VDDB to the corner's VDD.

=======  ===========================================  ==============================================================
bench    rows                                         method
=======  ===========================================  ==============================================================
margin   gm_margin, gm_margin_low                     the core margin bench's .ac at the oscillation frequency on the
                                                      whole block, EN high and FAST low, with C0 and the board
current  core_current, core_current_disabled          .op with EN high and FAST low, then with EN low an .op and
                                                      100 µs of transient from it; the current into VDD, and with
                                                      EN low its largest magnitude if it holds within 10 nA
enable   enable_settle                                an .op with EN low, then EN and FAST stepped high after 1 µs,
                                                      200 µs of transient without the motional arm, and the last
                                                      time the VDD current lies outside 10 % of its mean over the
                                                      last 10 µs, if it holds within 10 nA ahead of the edge
lowpass  bias_lowpass, bias_bypass                    an AC current into PBIAS of xo_bias, FAST low and then high
pushing  pushing                                      an .op and one .ac at the oscillation frequency at 0.9, 1.0 and
                                                      1.1 times vdd, Ceff across the pins with C0 and the board, and
                                                      the spread of the three frequencies
swing    swing_out                                    a transient of 720 cycles with the motional arm's current
                                                      forced across the pins and ramped, RN in sliding windows, and
                                                      the swing at OUT where -RN falls to Rm
=======  ===========================================  ==============================================================

The enable bench reads a settled current below half the stack's design current as a bias that never started and gives the whole window, 199 µs. Without that floor the zero-current state of the loop would settle at once and pass. The bench integrates by Gear's method, because the trapezoidal rule stopped on a time step too small at the EN edge at ss_hot. One extraction of the block by signoff at sf_cold stopped on a time step too small 0.15 µs after the EN edge, in a .ci/run of 68d0d6c on 2026-12-25 on an 8-core AMD EPYC virtual machine without AVX-512, while the extractions of the same GDS in three earlier runs ran through at every corner. Signoff's extractions of one GDS differ from run to run in how the wiring capacitance is split, and enable_settle at ss_cold read 22.3 µs on two of them and 31.8 µs on the other two. That extraction ran through with trtol=1 and read 28.76 µs. signoff voids a run with any ngspice error, so a retry within the deck could not stand in, and the bench integrates with trtol=1 from the start. A run that stops short gives no figure.

The enable bench runs an .op with EN low ahead of its transient, so that the transient's operating point starts from its answer, as the current bench's does below. Where the current moves by more than 10 nA before the edge, the start was not the EN-low state, and the bench prints the word unsettled for both figures. In probes outside CI on the same day and machine, the bench read 31.74 µs at ss_cold on the extraction that failed the current bench's .op, with the current moving by 1.8 pA ahead of the edge, and a copy whose operating point went straight to ngspice's fallback moved by 18.9 nA and printed unsettled.

Results
-------

Every row of the block holds at every corner on the extracted block. The extracted figures come from ``signoff run signoff/xo39m25.toml -j 2``, run under ``taskset -c 0,1`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, which took 7 min 47 s of wall time. The schematic's figures come from the run of the previous commit, which judged the schematic with the same sizes.

=====================  ============================  ==============  ===========  ===========
row                    worst figure                  limit           schematic    extracted
=====================  ============================  ==============  ===========  ===========
gm_margin              least, ss_hot                 at least 3      3.283        3.222
gm_margin_low          least, ss_hot at 2.82 V       at least 1.5    3.280        3.219
core_current           most, ff_hot                  at most 100 µA  53.31 µA     52.56 µA
core_current_disabled  most, ff_hot                  at most 0.1 µA  3.1 nA       1.2 nA
enable_settle          slowest, ss_hot               at most 100 µs  33.2 µs      33.3 µs
pushing                most, ff_cold                 at most 1 ppm   0.508 ppm    0.243 ppm
=====================  ============================  ==============  ===========  ===========

The table below gives every corner of the same run beside the sizer's figures from designs/xo39m25/sizes.toml, with the low-pass of the extracted xo_bias. ``make block-doc`` writes it again from the last signoff run.

.. include:: generated/xo39m25_block.rst

The sizer's margin lies 3.2 to 6.0 % below the extracted bench, the most at ss_hot, and the prediction check holds it within 25 % at every corner. The extracted VDD current lies 1.1 to 1.6 % below the sizer's, which reads the operating point of the bias's schematic.

In that run the current bench's .op with EN low did not converge at ss_cold on the extracted block, neither within ngspice's default of 100 iterations nor by gmin or source stepping. ngspice then fell back on a transient op, which signoff notes. That transient stops 10 µs after its start, and its last point had not settled, so the row read 38.64 µA. With ``option itl1=1000`` that extraction converged by gmin stepping and read 0.19 pA. Another extraction of the same GDS, in a .ci/run of c5a5f1a on 2026-12-25 on the same machine, failed in the same way with 1,000 iterations and read 38.51 µA. Its floating nodes lie in the bias and the buffer's input, and they settle over milliseconds. In probes on that extraction outside CI, the fallback's transient read 2.47 µA when made to run for 1 ms and 0.127 µA for 10 ms, while a second .op from the fallback's last point converged by gmin stepping to 0.75 pA.

The bench therefore follows the EN-low .op with 100 µs of transient, whose own operating point starts from the .op's answer. It prints the word unsettled, which fails the row, where the current moves by more than 10 nA, a tenth of the limit, in the window, and otherwise the largest magnitude in the window. In probes outside CI on the same day and machine, the current moved by 8 pA on the failing extraction, and a copy of the deck that sent the transient's operating point straight to the fallback moved by 38.7 µA and printed unsettled. The bound first stood at 1 nA, which a .ci/run of 77eb8af on the same day and machine failed at fs_hot. There source stepping found the .op, whose current of 0.17 nA became 1.30 nA at the transient's first step while floating bias nodes fell by 0.4 V/ms, so the current moved by 1.13 nA. The bench read 1.30 nA on that extraction in a probe outside CI, and 1.29 nA at fs_hot in the .ci/run of 4fdd099 on the same day and machine. tests/test_block_benches.py holds the bound with currents that rise and fall by 9 and 11 nA and a run that stops short.

Supply pushing
--------------

The pushing bench drives an AC current into OUT and out of DRIVE, as the motional arm does, and reads the impedance Z across the pins with C0, the board and the block. The arm sees the series capacitance Ceff = −1/(ω Im Z) and oscillates at fs (1 + Cm / Ceff)^½, with fs from the record's Lm and Cm. The deck alters VDD, VDDB and EN together to each of the three supply points and prints the spread of the three frequencies over the lowest of them as pushing_ppm, the same definition as the sizer's.

Beside pushing_ppm the bench prints each point's Ceff, as ceff_090_pf, ceff_100_pf and ceff_110_pf, and each frequency's offset from the record's frequency, as offset_090_ppm and so on. Pins that look inductive at any point give no frequency, so pushing_ppm is then printed as the word inductive and the row fails. The locked row is judged at 3.3 V at every corner, so the points are 2.97, 3.3 and 3.63 V.

The table gives the sizer's prediction from designs/xo39m25/sizes.toml and the bench on the block's schematic. The bench's figures come from ``signoff sim signoff/xo39m25.toml pushing --schematic``, run on 2026-12-24 under ``taskset -c 0,1`` on an 8-core AMD EPYC virtual machine without AVX-512, with one ngspice thread per run.

========  ==========  ==========  ===============
corner    ppm, sizer  ppm, bench  Ceff at 1.0, pF
========  ==========  ==========  ===============
tt        0.116       0.279       8.283
ss_cold   0.184       0.457       8.135
ss_hot    0.081       0.178       8.407
ff_cold   0.172       0.508       8.097
ff_hot    0.131       0.355       8.162
sf_cold   0.154       0.345       8.251
fs_hot    0.090       0.236       8.310
========  ==========  ==========  ===============

Every corner meets the limit of 1.0 ppm, the worst by a factor of two. The bench reads 2.2 to 3.0 times the sizer's prediction, because the sizer holds the output buffer's load on OUT at its fixed estimate. That load changes with VDDB, since the Miller part of the first inverter's input follows that inverter's gain. In a probe run of the margin bench at tt with VDDB alone changed, C1 fell from 13.104 pF at 2.97 V to 13.090 pF at 3.63 V. Probe runs of the pushing decks with VDDB left at 3.3 V read 13 to 25 % above the sizer at every corner.

The bench's Ceff at 1.0 times vdd was compared once at tt with the margin bench of the same block. The two runs were ``signoff sim signoff/xo39m25.toml pushing --corner tt --schematic`` and ``signoff sim signoff/xo39m25.toml margin --corner tt --schematic``, on the same day and machine as the table above.

=======  ===============================================================
bench    figures at tt
=======  ===============================================================
pushing  ceff_100_pf = 8.28308
margin   gm_ms = 2.84591, c1_pf = 13.0966, c2_pf = 15.27, c3_pf = 1.78063
=======  ===============================================================

The crystal model's ``pierce.series_capacitance`` with the margin bench's gm, C1, C2 and C3 gives 8.603 pF, 3.9 % above the pushing bench. That model is a pi network of capacitors with a real transconductance. The block's two-port, which the margin bench reads but does not print, differs from it in two ways: its transconductance leads by 5.8° at the oscillation frequency, and DRIVE sees 97 µS of conductance. With the four admittances of the same margin deck printed by added echo lines, ``pierce.impedance`` gives 8.2829 pF, within 0.002 % of the pushing bench. ``tests/test_block_benches.py`` runs both benches at tt in plain ngspice on the netlists of the block and holds this two-port comparison within 0.5 %. Swapping the board's two capacitors moves Ceff by 1.1 %, so a swapped pin fails the test, and so does a sign error or a missing C0.

Steady swing
------------

The swing bench holds the row swing_out to the peak-to-peak swing at OUT in steady state. It stands in for the motional arm with a current source across the pins, outside the block, that drives a cosine at the oscillation frequency into OUT and out of DRIVE. The block has EN high and FAST low, with C0 and the board as in the margin bench. Where the crystal runs steadily, the fundamental of the voltage across the pins in phase with the arm's current is the block's negative resistance RN, and -RN equals Rm. The bench ramps the current slowly and takes the swing at OUT where -RN falls to Rm.

The current's amplitude is zero at the operating point, rises over the first 20 cycles and holds until cycle 80. It then rises quickly to cycle 140 and slowly to the end at cycle 680. The generator names each amplitude by the swing that it would give at OUT on the board and C0 alone, which lies about 13 % above the block's own.

=====  ============  ==========================
cycle  part          swing on the board and C0
=====  ============  ==========================
0      start         0
20     end of onset  0.03 V
80     end of hold   0.03 V
140    end of rise   0.38 V
680    top           0.94 V
=====  ============  ==========================

Each window spans four whole cycles and starts one cycle after the one before, from the last window inside the hold to the end. The control block reads every window on a grid of 40 points per cycle. RN is the sum of the pins' difference times the forced current over the sum of the current's square, and the sum with the current in quadrature gives the reactance, from which the bench prints the series capacitance ceff_pf at the crossing. The window's swing is the largest less the least voltage at OUT, and its pin means are the averages of OUT and DRIVE. The first window whose -RN lies below Rm gives the crossing, and the bench interpolates between it and the window before. It prints out_pp_v there, with the crossing's cycle, the current's amplitude motional_ma, the swing of the last window top_pp_v, and the cycles used.

The bench also prints how far the pin means and RN moved from the window before the crossing to the one after, as out_mean_step_mv, drive_mean_step_mv and rn_step_percent. When either mean moved by more than 1 mV or RN by more than 1 %, the reading was taken while the block still followed the ramp, and out_pp_v is printed as the word unsettled. A block whose -RN lies below Rm at the hold would not start, and one whose -RN stays above Rm to the top swings more than the row allows. Neither has a crossing, and out_pp_v is then printed as the word uncrossed. Either word fails the row.

The transient steps at a fortieth of the period by the trapezoidal rule. In a probe of the board and C0 alone with 1 mA forced at the oscillation frequency, Gear's method read 0.47 Ω of RN where the trapezoidal rule read 0.1 mΩ.

Ramp and count of cycles
~~~~~~~~~~~~~~~~~~~~~~~~

The mean of DRIVE moves most at the crossing, so it sets how slowly the ramp must pass the swings that the block can have. In probes that held a small amplitude for 1,000 cycles at tt, DRIVE's mean approached OUT's through the feedback resistor with a time constant of about 340 cycles, while RN settled far sooner. RN does not follow that slow mode, but DRIVE's mean does. At the crossing it moved by up to 0.85 mV per cycle for each mV per cycle by which the ramp's swing on the board and C0 rose. The slow part therefore rises by 1.04 mV per cycle, which holds that step below 0.9 mV. A ramp that rose at that rate all the way from the hold would need 880 cycles after it, so the bench rises quickly to 0.38 V first. The slow loops then follow the ramp for at least 190 cycles before the earliest crossing, at sf_cold, which is more than twice the sizer's bound on the slowest loop of the core, 78.4 cycles at that corner. The hold is short because its amplitude is small. At 0.03 V the block's RN stayed within 0.3 % of its settled value from cycle 40 on, while at 0.1 V it still lay 1.7 % away at cycle 120.

The count of 680 cycles was set to keep the whole signoff of xo39m25 within its 16 minutes on two cores, from the figures in the table below. They took the whole signoff without the swing bench from a run on the block's schematic, before the block was drawn. On the drawn block the run without the swing bench is several times longer and the bench itself costs more per cycle than the study gave, so the step overruns its budget, as Simulation cost gives with the timed run.

====================================================================  ===========
item                                                                  figure
====================================================================  ===========
budget of signoff xo39m25 with its faults, two cores                  960 s
whole signoff run without the swing bench, two cores                  88 s
CPU per cycle of the drawn core xo_core, extracted (Simulation cost)  85.3 ms
CPU per cycle of the bench on the extracted cells                     315.0 ms
largest count, from 88 s + 4 × count × CPU per cycle ≤ 960 s          692 cycles
bench run at one corner at 680 cycles, extracted                      214 s
whole signoff with the swing bench, extracted                         945 s
====================================================================  ===========

The whole signoff run without the swing bench was ``taskset -c 6,7 signoff run signoff/xo39m25.toml`` on 2026-12-24, which used 168 s of CPU. The bench's cost on the extracted cells comes from ``make swing-study``, given below, which runs it at tt with the extracted xo_core, xo_bias and xo_buf under the top cell's schematic. An earlier run of the study, on a form of the bench with 720 cycles, gave the figure in the table, which is above that of the run given below, so the count is set from it. The extracted block costs 3.3 to 3.7 times the drawn core, because xo_bias holds 41 extracted transistors and xo_buf 9 beside the core's 32, and ngspice evaluates every one at every time point although the bias is quiet. The 38 % that the architecture gives for a buffer alone would have put the block at 118 ms per cycle. The seven corners run on two cores, so the last one runs alone and the bench lengthens the run by four of its own runs. With the bench on the block's schematic, the whole signoff run in the same way took 242 s, where the estimate from the corners' mean of 32.7 s in the table below gives 219 s. The 15 s that the count leaves once the block is extracted is therefore thin. The count leaves no room in the 16 minutes for the noise bench, whose 10,000 cycles at tt would take about 50 minutes alone at this cost.

Results
~~~~~~~

The figures come from ``signoff sim signoff/xo39m25.toml swing --schematic --corner CORNER``, run for each corner one after the other on 2026-12-25 under ``taskset -c 6`` on an 8-core AMD EPYC virtual machine without AVX-512, with one ngspice thread. The CPU time is that of the whole command, signoff's own included.

========  ==========  =============  ==============  ========  =========  ========
corner    out_pp_v    crossing       motional, mA    DRIVE,    RN, %      CPU, s
                      cycle                          mV
========  ==========  =============  ==============  ========  =========  ========
tt        0.575       395.3          1.169           0.81      0.26       34.5
ss_cold   0.625       446.3          1.265           0.82      0.24       36.2
ss_hot    0.576       393.7          1.166           0.73      0.30       27.3
ff_cold   0.575       397.2          1.172           0.88      0.19       31.7
ff_hot    0.608       437.5          1.248           0.26      0.31       31.2
sf_cold   0.518       332.2          1.050           0.78      0.32       33.6
fs_hot    0.609       434.2          1.242           0.69      0.22       34.1
========  ==========  =============  ==============  ========  =========  ========

Every corner meets the limit of 0.8 V, the largest swing being 0.625 V at ss_cold. The columns DRIVE and RN are the steps of DRIVE's mean and of RN at the crossing, and OUT's mean moved by at most 0.40 mV. The quick rise reads a little low where the crossing follows it soonest. In a probe run at sf_cold, a ramp of 3,000 cycles from a hold at 0.1 V to 0.95 V read 0.532 V, 2.7 % above this bench.

On the drawn block, ``signoff sim signoff/xo39m25.toml swing -j 6``, run on 2026-12-25 under ``taskset -c 0-5`` on the same machine, read 0.579 V at tt and at most 0.626 V at ss_cold, every corner within 0.01 V of the schematic's, with every settle figure inside its limit. The seven corners used 38.5 CPU-minutes, 11.0 minutes of wall time on six cores.

Checks at tt
~~~~~~~~~~~~

Two comparisons were run once at tt on the block's schematic, outside CI. ``make swing-study`` runs the pex check of signoff, copies the extracted netlists of xo_core, xo_bias and xo_buf to build/swing_study, and calls ``studies/swing/run.py`` with them. The study runs the bench at a fortieth and at a hundredth of the period, and the block in the loop of the whole crystal model, with Rm, Lm and Cm of the record and C0 and the board as in the bench. The closed loop starts near steady state with the bench's motional current in Lm, as in studies/cycle_cost, and runs for 12,000 cycles at a fortieth of the period. The crystal's amplitude relaxes with 2 Lm / Rm, 8,070 cycles, so the study takes the loop as steady when its swing moved by less than 1 % over the last 4,000 cycles, which leaves it within 2.6 % of its steady swing. The study fails when the bench misses the closed loop by more than 10 % or the finer step by more than 1 % of the swing.

==================================  =========  ======  ====================================================
run                                 out_pp_v   CPU, s  result
==================================  =========  ======  ====================================================
bench at period / 40                0.5750 V   28.6    -0.60 % from the closed loop, within 10 %
bench at period / 100               0.5780 V   64.4    the bench at period / 40 lies 0.52 % below, within 1 %
closed loop of 12,000 cycles        0.5784 V   549.9   moved 0.080 % over the last 4,000 cycles
bench on the extracted cells        0.5819 V   193.0   283.8 ms per cycle
==================================  =========  ======  ====================================================

The run was ``make swing-study`` on 2026-12-25 on an 8-core AMD EPYC virtual machine without AVX-512, under ``taskset -c 6,7`` with one ngspice thread per run and the runs one after the other. Both comparisons pass.

Start-up fault
--------------

tests/faults/no_bias_startup.patch removes MS1 to MS5 from begora/bias.py. In signoff's faults check the copy's schematic netlist and the layouts of xo_bias and the block are written again, and enable_settle on the extracted block reads 199 µs at every corner, so the fault is caught.
