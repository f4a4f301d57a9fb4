Simulation cost of an oscillation cycle
=======================================

The transient benches are limited by counts of cycles, so their cost follows from the CPU time of one simulated cycle. This page gives that time for the drawn core xo_core in the crystal's loop, once with its schematic netlist and once with the extracted netlist that signoff simulates. An earlier measurement on a stand-in core of two xo_amp stages follows it.

Drawn core
----------

The deck ``studies/cycle_cost/core.sp`` places xo_core between VDD at 3.3 V and VSS with the 39.25 MHz crystal's motional arm and C0 between OUT and DRIVE, and the board's 12 pF on OUT and 15 pF on DRIVE. PBIAS comes from a diode-connected PMOS of the source's own size fed with the design current of 32.73 µA, as in the core's margin bench. The schematic run includes build/netlist/xo_amp.spice and build/netlist/xo_core.spice. The extracted run includes the RC-extracted xo_core that signoff's pex check writes, in which both stages, the MIM units, the divider segments and the wiring are flat. Both run at tt with one ngspice thread. The maximum time step is a fortieth of the period, 637 ps, and it set the step throughout, with 40 time points per cycle and 3.0 iterations per point in both runs. The records, the kick into the motional arm and the reading of CPU time are those of the stand-in, given under Method below.

=========  =============  ===============  =============  ===========================
netlist    CPU per cycle  measured cycles  maximum step   OUT peak-to-peak at the end
=========  =============  ===============  =============  ===========================
schematic  10.8 ms        1,000            period / 40    0.588 V
extracted  85.3 ms        1,000            period / 40    0.597 V
=========  =============  ===============  =============  ===========================

The extracted core takes 7.9 times as long per cycle as its schematic. Its netlist holds 662 resistors and 368 capacitors of wiring beside 71 devices, each finger of a transistor counted as a device. At this cost 1,000 cycles at each of the seven corners take 10.0 CPU-minutes for the core alone, before the output buffer and the bias generator of the whole block are added. The swing bench of the whole block sets its count of cycles from this figure, as given under Steady swing in the manual of xo39m25, and the noise bench is to set its count the same way.

The figures come from one run of ``make cycle-cost`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, with the two netlists run one after the other and no other simulation running. The target runs these commands.

.. code-block:: sh

   signoff run signoff/xo39m25.toml --only pex
   python3 studies/cycle_cost/run.py --deck core \
       --schematic build/netlist/xo_amp.spice build/netlist/xo_core.spice \
       --extracted build/cycle_cost/xo_core.extracted.spice

The extracted netlist is the copy of ``build/signoff/xo39m25/netlists/xo_core.spice`` that the target makes straight after the pex run.

Stand-in core
-------------

The stand-in is a two-stage Pierce core made of two copies of xo_amp. The lower stage takes its input from the crystal pin OUT and drives the pin DRIVE, with its source on VSS. The upper stage sits between a middle node and the stack top, which an ideal 40 µA source from 3.3 V feeds. Its input is coupled to OUT and its output to DRIVE through ideal 20 pF capacitors, large against the stage's input capacitance. Ideal 100 pF capacitors hold the middle node and the stack top to VSS, and each stage's well sits 0.4 V below its own TOP through an ideal source. The crystal of the 39.25 MHz case is the Butterworth-Van Dyke arm with C0 between OUT and DRIVE, with the board's 12 pF on OUT and 15 pF on DRIVE. The stand-in is a measurement fixture and is not signed off.

The deck is ``studies/cycle_cost/standin.sp`` and its runner is ``studies/cycle_cost/run.py``.

Method
~~~~~~

Both netlists run at tt (mos_tt, res_typ, cap_typ, 27 °C) in ngspice-45 with its default solver and one thread. The operating point is solved with 1.2 mA forced through Lm by a current source across it, which steps to zero in the first 10 ps. The arm thus starts at the peak of its current with Cm empty, close to the steady amplitude, so the oscillation runs from the first cycle. The maximum time step is one hundredth of the period, 254.8 ps, and it set the step throughout, with about 100 time points per cycle and 3 iterations per point.

Each run simulates a record of 100 cycles and then, on the reloaded circuit, a record of 1,100 cycles. The cost per cycle is the difference of their CPU times divided by 1,000, so set-up, operating point and warm-up cancel. The CPU time is the user and system time of the ngspice process, read from ``/proc`` by the control block before and after each record, because ``rusage`` in this ngspice build reports elapsed time.

Results
~~~~~~~

=========  =============  ===============  =============  ===========================
netlist    CPU per cycle  measured cycles  maximum step   OUT peak-to-peak at the end
=========  =============  ===============  =============  ===========================
schematic  19.9 ms        1,000            period / 100   0.544 V
extracted  250.8 ms       1,000            period / 100   0.568 V
=========  =============  ===============  =============  ===========================

The swing is taken over the last 10 cycles of the long record.

The extracted stage holds one device per finger, 32 in each stage, where the schematic holds two devices of 16 fingers, and it carries the extracted wiring. The extracted core therefore takes about 13 times as long per cycle as the schematic core. An earlier layout of the same widths in 80 fingers per device, 160 devices per extracted stage, took 1,558 ms per cycle against 21.2 ms for its schematic in a run of the same runner on the same day, which is why the stage now has 16 fingers per device.

CPU time on that machine varies from run to run. Three more runs of the 80-finger schematic, made while another simulation ran beside them, gave 15.9 to 17.8 ms per cycle against the 21.2 ms above.

At the measured extracted cost, the swing bench's 4,000 cycles at each of the seven corners take 1.95 CPU-hours and the noise bench's 20,000 cycles at tt take 1.39 CPU-hours. Together they exceed the whole CI budget of the architecture, 60 minutes on two cores, so the cycle counts or the netlist that those benches simulate must be settled when the benches are built.

Run
~~~

The figures in the table come from one run of studies/cycle_cost/run.py on 2026-12-24, before the core was drawn, on an 8-core AMD EPYC virtual machine without AVX-512, with one ngspice thread per netlist and the two netlists run one after the other. The stand-in runs with these commands, its maximum step a hundredth of the period as its deck sets it.

.. code-block:: sh

   signoff run signoff/xo39m25.toml --only pex
   python3 studies/cycle_cost/run.py --deck standin --schematic build/netlist/xo_amp.spice \
       --extracted build/cycle_cost/xo_amp.extracted.spice

The extracted netlist was a copy of ``build/signoff/xo39m25/netlists/xo_amp.spice`` made straight after the pex run, which reported 212.1 fF and 123 resistors of wiring.

CI steps on two cores
---------------------

``.ci/run`` ran whole on a fresh clone of the commit that first drew the block with its swing bench, under ``taskset -c 6,7`` with an empty HOME, on 2026-12-25 on an 8-core AMD EPYC virtual machine without AVX-512. It passed in 2,607 s of wall time, within the architecture's 60 minutes. The table sets each step of the architecture's budget against that run. The unit tests' time is the one that pytest printed, and the signoff of xo39m25 runs from the first to the last file that it wrote.

=====================================  =================================  ===============  =================
budget step                            steps of .ci/run                   time, two cores  budget, two cores
=====================================  =================================  ===============  =================
install and gm/ID tables               .venv/installed and tables         106 s            3 min
views and layouts of every design      sizes, views, layout and edges     286 s            3 min
unit tests, reruns, independent bench  pytest within test                 631 s            5 min
signoff xo39m25 with its faults        signoff of xo39m25 within test     1,546 s          16 min
=====================================  =================================  ===============  =================

The brown-out monitor's signoff, ``signoff run signoff/bor.toml``, was timed alone under ``taskset -c 6,7`` on 2026-12-25 on the same machine, with one thread for each ngspice run, while ``.ci/run`` of a fresh clone ran on the other six cores. It took 1,320 s of wall time against its budget of 8 minutes. The spec check took 1,094 s, for the trip bench's 217 runs at seven corners and 30 samples and the monitor, ramp and dip benches at seven corners, and the faults check 225 s. The delay, the mended start-up and UNPOWERED added 16 MOS devices, three capacitors and a PNP to the cell, and the new benches run transients of up to 104 µs at steps of at most 10 ns. The step overruns and is listed in signoff/pending. Three steps of the oscillator overrun as well, and signoff/pending lists each. In the signoff of xo39m25 the spec check took 1,333 s, most of it the swing bench's 680 cycles at seven corners on the extracted block, and the faults check 213 s. The sizes of both designs take 129 s of the second step and the layouts and sizes of the two edge cases 152 s.
