Brown-out monitor bor
=====================

Design
------

bor compares a divided VDD with its own bandgap reference and drives GOOD, which becomes the oscillator's EN. It is drawn from HV devices, rhigh units 0.5 µm wide and the kit's pnpMPA, so it runs from the 3.3 V supply that it watches.

The reference is a self-biased bandgap without an amplifier. The PMOS mirror MP1 to MP3 feeds the NMOS pair MN1 and MN2. MN2 is diode-connected with the unit PNP QU in its source, and MN1 carries R1 and the eightfold PNP Q1 to Q8 in its source. The pair holds both sources equal, so R1 carries n·UT·ln 8 and sets the current. MP1, the PMOS mirror's diode, sits on MN1's drain, which puts R1 under the NMOS that closes the loop through the PMOS diode. The loop gain is then below one, and the reference holds while VDD falls through the trip window (design review, finding 20). MP3 drives R2 into the unit PNP QO, and the node REFERENCE gives about 1.17 V.

The loop also rests at zero current, and leakage does not leave that state. The start-up works in DC. A chain of eight long PMOS, their gates on VSS, pulls the node DETECT up with about 19 nA at tt. MS2, whose gate is the NMOS pair's gate, pulls DETECT down once the loop conducts, and while DETECT is high MS3 pulls the PMOS mirror's gate down. One such PMOS 60 µm long drew 0.5 µA at tt with VDD across it, so the pull-up is eight devices of 200 µm in series.

The comparator is the PMOS pair MI1 and MI2 on the tail MP4, each in a well tied to the tail, with the NMOS mirror MN3 and MN4 as its load. The reference drives MI1 and the divider's tap drives MI2. The second stage MN5 with MP5 as its load feeds the long inverter MA1 and MA2, whose output LOW is high while the tap lies below the reference. GOOD is the NOR of LOW and the delay's input. That input is tied to its done level on VSS until the GOOD delay is built, so GOOD is the comparator's decision alone and draws no current in either state (design review, finding 23). The delay's current is reserved in the sizer's budget.

The divider is a chain of equal rhigh units from VDD to VSS, with the tap a fixed count of units above VSS. While GOOD is low, MH shorts the lowest units of the chain, which raises the rising trip above the falling one. Every ratio of the monitor, R2 to R1, the tap and the hysteresis, is a count of equal units, because the kit's rhigh mismatch model shifts the mean of unequal resistors in every sample (design review, finding 21).

Ports
-----

======  =========  ======================================================================
port    direction  function
======  =========  ======================================================================
VDD     supply     the monitored supply and the monitor's own
VSS     ground     ground, substrate, the rhigh bodies and the PNPs' collectors and bases
GOOD    output     high once VDD has risen above the rising trip, low below the falling trip
======  =========  ======================================================================

Sizing
------

``begora size-monitor signoff/bor.limits.toml`` writes designs/bor/sizes.toml from the locked limits alone. It first runs one ngspice deck at each of the seven corners with a rhigh unit at two lengths, a pnpMPA at two emitter currents, a mirror PMOS at two currents and the start-up chain. From these it predicts, for any sizes, the reference current n·UT·ln 8 / R1, the reference, the falling and rising trips and the current in each state of GOOD at every corner.

The sizer fixes R1 at three units and tries unit lengths from 10 µm upwards in 1 µm steps. For each length it picks R2 for the least spread of the reference over the corners, then the divider with the fewest units below its tap that centres the falling trips' spread within 3 mV of 2.97 V, and then the fewest hysteresis units that leave at least 1.5 times the least hysteresis at every corner. It keeps the shortest unit whose larger state draws at most three quarters of the current limit, less the delay's reserve of 0.2 µA, at every corner. The input pairs are sized from their shares of the window, 25 mV for the reference's NMOS pair and 8 mV for the comparator's PMOS pair at the trip, each a 3σ figure.

The matching coefficients come from a Monte Carlo of the kit's mismatch models at tt in begora/matching.py, 30 samples with ``setseed`` before each sample's circuit is sourced. Each coefficient is fitted to the spread of the samples about their own mean, so the rhigh model's shifted mean does not enter it. Per device, they are 8.55 mV·µm for the HV NMOS, 4.90 mV·µm for the HV PMOS and 5.55 %·µm for rhigh 0.5 µm wide. The sizer rejects a design whose budget exceeds the half window or whose rising trip with its mismatch would pass the trip_rise limit.

=========================  ===============
size                       value
=========================  ===============
rhigh unit                 0.5 µm × 53 µm
R1, R2                     3 and 27 units
reference NMOS pair        54.945 / 20 µm
divider                    99 units
tap                        39 units
hysteresis                 1 unit
comparator PMOS pair       10.88 / 4 µm
=========================  ===============

The budget that the sizes file gives for the falling trip, against the half window of 150 mV, is as follows.

============================  ========
part                          mV
============================  ========
half the corner spread        21.1
centring                      1.3
mismatch, 3σ in quadrature    41.1
share of the sizer's error    15.0
total                         78.5
============================  ========

The mismatch is 38.5 mV from the reference, 12.0 mV from the divider and 8.0 mV from the comparator, each 3σ at the trip.

Schematic and benches
---------------------

designs/bor/bor.sch and its symbol are generated by ``begora views designs/bor/sizes.toml --monitor`` from the device lists of begora/brownout.py and netlisted by xschem. The cell has 31 MOS devices, 129 rhigh units and 10 PNPs. A test holds xschem's netlist equal, device by device, to the subcircuit that the sizer's own tests simulate.

The trip bench sweeps VDD from 3.63 V, a tenth above the rows' supply, down to 2.8 V, below the lowest falling trip that the row allows, and back up to 3.3 V, above the highest rising trip, in steps of 1 mV. It reads fall_v and rise_v where GOOD crosses VDD/2. GOOD jumps between two points at each trip, so each trip is read within 0.5 mV and the hysteresis, their difference, within 1 mV. The sweeps set ngspice's iteration limits to 500 for the first point and 2,000 for each later one, since a sweep up stopped with a time step too small where the comparator's loop flips at ss_cold and fs_cold with the default limits. One Monte Carlo sample at ss_cold still stopped at the flip with ngspice's default gmin of 1e-12 S, so the benches set it to 1e-14 S, with which all 217 runs of the trip bench went through in the signoff run named under Results. A retry within the deck cannot stand in, since signoff voids a run with any ngspice error, and a sweep that stops short gives no figure. Each run of ngspice is held to one thread. In a run of the bench alone at tt on the same day and machine, it took 3.3 s of one core. The monitor bench sweeps VDD to the corner's supply from above and from below and reads the current after each sweep. Where both states of GOOD hold at one supply, this gives both, and signoff judges the larger. While the bench was written, an operating point with a nodeset of GOOD high fell back on gmin stepping at ss_cold and landed low, on the same day and machine, which is why the bench sweeps.

Results
-------

The figures below come from ``signoff run signoff/bor.toml`` on 2026-12-25 on an 8-core AMD EPYC virtual machine without AVX-512, which judged the rows on the schematic, since the monitor's layout comes in step 8 of the architecture's order of work. Every row that was judged is met on the schematic. signoff/pending lists each row with these figures until the layout exists.

========  ==========  ==========  =========  ==========  ===============  =========
corner    predicted   falls at    rises at   hysteresis  30 samples, ±3σ  current
========  ==========  ==========  =========  ==========  ===============  =========
tt        2.9725 V    2.9735 V    3.0215 V   48 mV       2.927–3.017 V    0.638 µA
ss_cold   2.9648 V    2.9645 V    3.0115 V   47 mV       2.920–3.006 V    0.443 µA
ss_hot    2.9903 V    2.9915 V    3.0395 V   48 mV       2.943–3.037 V    1.218 µA
ff_cold   2.9648 V    2.9655 V    3.0125 V   47 mV       2.920–3.008 V    0.423 µA
ff_hot    2.9903 V    2.9935 V    3.0405 V   47 mV       2.944–3.039 V    1.098 µA
sf_hot    2.9502 V    2.9525 V    2.9995 V   47 mV       2.901–3.000 V    0.645 µA
fs_cold   2.9924 V    2.9925 V    3.0395 V   47 mV       2.950–3.032 V    0.653 µA
========  ==========  ==========  =========  ==========  ===============  =========

The current is the larger of the two states at the corner's supply. At ss_hot the falling trip lies above the corner's 2.97 V, so only the GOOD-low state holds there, with MP5 and the shorted units conducting. At ss_cold both states hold, and GOOD high draws 0.381 µA. The sizer predicts every current within 3 nA.

The Monte Carlo's spread is 13.6 to 16.5 mV of σ at the trip, so its 3σ of 41 to 50 mV exceeds the sizer's 41.1 mV by up to a fifth. The window keeps 81 mV to either edge at the worst corners.

Checks against a second method
------------------------------

The swept falling trip at tt was compared with a transient ramp of VDD from 3.1 V to 2.85 V at 10 mV per ms on xschem's netlist, by ``make monitor-ramp-study`` on 2026-12-25 on the same machine. The sweep gave 2.9737 V and the ramp 2.9740 V, 0.28 mV apart against the 5 mV allowed. The study's sweep steps by 0.5 mV, which is why its figure differs from the bench's by 0.2 mV.

The sizer's predicted falling trip at tt, 2.9725 V, lies 1.0 mV from the bench's 2.9735 V, within the 15 mV share of the budget that the sizer is given. The largest difference at any corner is 3.2 mV at ff_hot. tests/test_monitor_sizer.py holds the trip at tt within that share and the current with GOOD high at tt within 5 %, with both benches run on the sizer's own subcircuit. tests/test_monitor_sizer.py compares the sizer's characterisation with hand figures: the PNP's slope with the model's emission coefficient times kT/q, the rhigh unit with the model's sheet resistance and width, and the reference current with both.

Start-up
--------

tests/test_monitor_reference.py runs the reference at all seven corners. An .op from every node at 0 V gives the reference within 5 % of the sizer's prediction, and a sweep of VDD from 3.63 V to 2.5 V holds it within 1 % of its value at the corner's supply. A ramp of VDD from 0 V to the corner's supply in 10 µs with every node at 0 V brings it within 5 % of its DC value after 100 µs.

The .op alone does not show that the start-up works. With MS3 taken out of a copy of the cell, ngspice's .op from all nodes at 0 V still reached the reference at every corner, because its Newton iteration leaves the zero-current state. The same copy on the 10 µs ramp rested at 0.14 to 0.27 V after 100 µs at every corner. The copy was run once outside CI, on 2026-12-25 on the machine named under Results, and is not a planted fault.

The ramp's transient needs a time step of at most 10 ns. With ngspice's own choice it stopped with a time step too small at ff_cold at 4.7 µs into the ramp, in a run outside CI on the same day and machine.

What the Monte Carlo leaves out
-------------------------------

The kit has no mismatch model for pnpMPA, so the Monte Carlo leaves out the PNPs' own mismatch. An error in their ΔVBE reaches the reference multiplied by R2/R1, which is 9, and the trip multiplied by the divider's ratio of 2.54 as well. A σ of 0.3 mV in ΔVBE would add 6.9 mV of σ at the trip, which raises the simulated 3σ of 49.5 mV at sf_hot to 53.6 mV in quadrature, still 77 mV inside the window. This is a hand estimate, not a simulation. The locked corners name no HBT corner, so pnpMPA is typical in every signoff run. The kit's HBT corners, which move IS by ±13 % and BF by ±24 %, are left to the crossings study.

Faults
------

tests/faults/divider_off_window.patch makes the sizer write eight divider units more than it chose. signoff's faults check applies it to a copy of the project, sizes and netlists the copy again, and runs trip_fall, which must fail. In the run above the copy's falling trip read 3.193 to 3.237 V at the seven corners on its schematic, so the fault is caught.

Open items
----------

The GOOD delay with its reset, the GOOD-low current during the delay, the ramp bench for enable_early and the dip goal come in the second half of step 6. The layout comes in step 8.
