Brown-out monitor bor
=====================

Design
------

bor compares a divided VDD with its own bandgap reference and drives GOOD, which becomes the oscillator's EN. It is drawn from HV devices, rhigh units 0.5 µm wide and the kit's pnpMPA, so it runs from the 3.3 V supply that it watches.

The reference is a self-biased bandgap without an amplifier. The PMOS mirror MP1 to MP3 feeds the NMOS pair MN1 and MN2. MN2 is diode-connected with the unit PNP QU in its source, and MN1 carries R1 and the eightfold PNP Q1 to Q8 in its source. The pair holds both sources equal, so R1 carries n·UT·ln 8 and sets the current. MP1, the PMOS mirror's diode, sits on MN1's drain, which puts R1 under the NMOS that closes the loop through the PMOS diode. The loop gain is then below one, and the reference holds while VDD falls through the trip window (design review, finding 20). MP3 drives R2 into the unit PNP QO, and the node REFERENCE gives about 1.17 V.

The loop also rests at zero current, and leakage does not leave that state. The start-up works in DC. A chain of eight long PMOS, their gates on VSS, pulls the node DETECT up with about 19 nA at tt. MS2 has its gate on the NMOS pair's gate and its source on the replica PNP QS, so it mirrors MN2 and pulls DETECT down once the loop carries about the chain's current. One such PMOS 60 µm long drew 0.5 µA at tt with VDD across it, so the pull-up is eight devices of 200 µm in series. DETECT then rests at QS's emitter, so the inverter MS4 and MS5, whose NMOS has its source there too, and the inverter MS7 and MS8 turn it into RESTART. While RESTART is high, the weak MS3 pulls the PMOS mirror's gate down. The chain is a slow RC line, about 100 µs at tt, so the capacitor CS from VDD to DETECT raises DETECT on a fast rise of VDD, on a 10 µs ramp and on the return from a dip.

An earlier start-up had MS2 on the NMOS pair's gate with its source on VSS, where it sees the PNP's VEB on top of MN2's own gate voltage. It released the start-up at a loop current of a few picoamperes, and on a ramp of 10 ms the reference rested at 0.35 to 0.48 V at tt, in two probes outside CI on 2026-12-25 on the machine named under Results. tests/test_monitor_reference.py holds the reference on that ramp at tt.

The comparator is the PMOS pair MI1 and MI2 on the tail MP4, each in a well tied to the tail, with the NMOS mirror MN3 and MN4 as its load. The reference drives MI1 and the divider's tap drives MI2. The second stage MN5 with MP5 as its load feeds the long inverter MA1 and MA2, whose output LOW is high while the tap lies below the reference.

GOOD is the NOR of HOLD, RESTART and UNPOWERED, so it draws no current in either state (design review, finding 23). HOLD comes from the GOOD delay. MD1, a mirror PMOS of 1 µm by 320 µm, charges the timer capacitor CT with about a sixteenth of the loop current, and the inverter MD4 and MD5, starved by the mirror branch MD6, pulls HOLD low once the timer passes an NMOS threshold. The comparator's LOW and the start-up's RESTART each reset the timer through MD2 and MD3, so the delay runs again in full whenever VDD falls below the falling trip or the reference's loop has collapsed. The timer's current follows the loop's, so a reference that settles slowly also delays GOOD longer. UNPOWERED rises once the divider's tap falls below MU2's threshold, near 1.5 V of VDD at tt, and pulls GOOD low and raises RESTART. Its pull-up MU1A and MU1B has its gates on VSS, since a mirror branch stops conducting once VDD is that low at the cold corners. Without it, GOOD stayed at VDD through a fast fall of VDD, because the reference lags a falling supply and the comparator never saw the fall, and it followed VDD back up on the return. The capacitor CG holds GOOD down while VDD is below every threshold, where leakage carried it up to 0.25 V without it in a probe outside CI on the same day and machine.

The monitor has no second reference against which to measure 90 % of its own value, so the reset that the architecture asks for when the reference falls below 90 % is made of RESTART, which holds while the loop carries less than about the chain's current, and of the delay, which runs in full after that. The dip bench checks that GOOD stays low until the reference's settling time after VDD is back, which is what the 90 % rule protects.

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

``begora size-monitor signoff/bor.limits.toml`` writes designs/bor/sizes.toml from the locked limits alone. It first runs one ngspice deck at each of the seven corners with a rhigh unit at two lengths, a pnpMPA at two emitter currents, a mirror PMOS at two currents, the timer's mirror device, HOLD's starved inverter, the start-up chain and UNPOWERED's pull-up. From these it predicts, for any sizes, the reference current n·UT·ln 8 / R1, the reference, the falling and rising trips, the current in each state of GOOD and the delay at every corner.

The sizer fixes R1 at three units and tries unit lengths from 10 µm upwards in 1 µm steps. For each length it picks R2 for the least spread of the reference over the corners, then the divider with the fewest units below its tap that centres the falling trips' spread within 3 mV of 2.97 V, and then the fewest hysteresis units that leave at least 1.5 times the least hysteresis at every corner. It keeps the shortest unit whose larger state draws at most three quarters of the current limit, less the delay's reserve of 0.2 µA, at every corner. The input pairs are sized from their shares of the window, 25 mV for the reference's NMOS pair and 8 mV for the comparator's PMOS pair at the trip, each a 3σ figure.

The matching coefficients come from a Monte Carlo of the kit's mismatch models at tt in begora/matching.py, 30 samples with ``setseed`` before each sample's circuit is sourced. Each coefficient is fitted to the spread of the samples about their own mean, so the rhigh model's shifted mean does not enter it. Per device, they are 8.55 mV·µm for the HV NMOS, 4.90 mV·µm for the HV PMOS and 5.55 %·µm for rhigh 0.5 µm wide. The sizer rejects a design whose budget exceeds the half window or whose rising trip with its mismatch would pass the trip_rise limit.

The delay is sized last. The sizer ramps the whole cell from 0 V to the supply in 10 µs at the slowest corner, the ss corner at the lowest temperature, and takes the reference's settling time as the last moment at which it lies more than 5 % from its operating point. The timer capacitor is the smallest square of cmim, in steps of 0.5 µm, whose shortest delay over the corners is 2.5 times that settling. The delay at a corner is CT times HOLD's switching point, divided by the timer's current at the predicted loop current. For the committed sizes the reference settles within 5 % after 49.1 µs at ss_cold, and the shortest delay is 123.6 µs at ff_hot. The delay and UNPOWERED draw their own currents, which the sizer holds within the delay's reserve.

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
timer capacitor CT         44 µm × 44 µm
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

designs/bor/bor.sch and its symbol are generated by ``begora views designs/bor/sizes.toml --monitor`` from the device lists of begora/brownout.py and netlisted by xschem. The cell has 47 MOS devices, 129 rhigh units, 3 cmim capacitors and 11 PNPs. A test holds xschem's netlist equal, device by device, to the subcircuit that the sizer's own tests simulate.

Every bench sets ngspice's iteration limits to 500 for an operating point and 2,000 for each later point, gmin to 1e-14 S and a shunt of 1e12 Ω on every node. The monitor's operating point failed at the cold corners without the shunt, since its loops through the start-up and the delay leave nodes whose conductance is near gmin while Newton's iteration is far from the solution. The shunt draws 3.3 pA at 3.3 V from each node. A shunt of 1e11 Ω moved one sample's falling trip up by 15 mV in a run of the bench outside signoff on the same day and machine, through the divider's 98 inner nodes, so the shunt of 1e12 Ω moves the trips up by about 1.5 mV. A retry within a deck cannot stand in, since signoff voids a run with any ngspice error. Each run of ngspice is held to one thread.

.. list-table::
   :header-rows: 1
   :widths: 10 25 65

   * - Bench
     - Rows
     - Method
   * - trip
     - trip_fall, trip_fall_mc, trip_rise, hysteresis
     - one DC sweep along a path from 3.63 V down to 2.8 V and back up to 3.3 V in steps of 1 mV, with GOOD through VDD/2 on each way
   * - monitor
     - monitor_current
     - the current after sweeps to the corner's supply from above and from below, and its mean over 10 µs before the reading time while the delay holds GOOD low after a ramp from 0 V, the largest of the three
   * - ramp
     - enable_early
     - ramps from 0 V to the corner's supply in 10 µs and in 10 ms with every node at 0 V, the highest GOOD while VDD is below 2.8 V
   * - dip
     - dip, dip_unsettled
     - dips from GOOD high to 0.5, 1 and 2 V, the highest GOOD while VDD is below 2.8 V, and until the reference's settling time after VDD is back

The trip bench reads fall_v and rise_v where GOOD crosses VDD/2. GOOD jumps between two points at each trip, so each trip is read within 0.5 mV and the hysteresis within 1 mV. The way up starts from the state that the way down left, in the same sweep. Two sweeps needed a fresh operating point at 2.8 V, which failed in a mismatch sample at ff_cold. A sweep that stops short gives no figure.

The monitor bench reads each state of GOOD that holds in DC at the corner's supply by sweeping to it from above and from below. Above the highest rising trip GOOD is low in DC only below the supply, so the state that the delay holds is read from a ramp of VDD from 0 V in 10 µs with every node at 0 V, at the reading time of the sizes file, twice the reference's settling time at ss_cold. The bench gives this reading only while GOOD is still below a tenth of the supply.

The ramp bench stops each ramp once VDD passes 2.85 V, since the row judges GOOD below 2.8 V only. The fast ramp steps at most 10 ns and the slow one 1 µs, with ngspice's truncation error held by trtol = 1. With the default the ramp of 10 ms stopped with a time step too small where the start-up acts or GOOD rises, at ff_cold, ff_hot, sf_hot and fs_cold, in probes outside CI.

The dip bench starts from the operating point at the corner's supply or 3.3 V, whichever is higher, since GOOD is high in DC only above the rising trip. VDD falls to the dip's level in 10 µs, stays there for 20 µs and comes back in 10 µs. GOOD is judged from the start of the return on. On the fall GOOD lags the falling trip, because the reference lags a falling supply, and no row bounds that lag. dip takes the highest GOOD while VDD is below 2.8 V, and dip_unsettled the highest GOOD until the reference's settling time after VDD is back. Both are the project's own rows, printed at every corner and held to 0.3 V by two goals of signoff/bor.toml. The specification has no row for the dips (design review, finding 24). The return from a dip to 0.5 V stopped with a time step too small at ss_cold with the default truncation error, so this bench also sets trtol = 1.

Results
-------

The figures below come from ``signoff run signoff/bor.toml`` on 2026-12-25 on an 8-core AMD EPYC virtual machine without AVX-512, which judged the rows on the schematic, since the monitor's layout comes in step 8 of the architecture's order of work. Every row that was judged is met on the schematic. signoff/pending lists each row with these figures until the layout exists.

========  ==========  ==========  =========  ==========  ===============  =========
corner    predicted   falls at    rises at   hysteresis  30 samples, ±3σ  current
========  ==========  ==========  =========  ==========  ===============  =========
tt        2.9725 V    2.9755 V    3.0235 V   48 mV       2.927–3.021 V    0.753 µA
ss_cold   2.9648 V    2.9675 V    3.0145 V   47 mV       2.920–3.009 V    0.550 µA
ss_hot    2.9903 V    2.9935 V    3.0405 V   47 mV       2.942–3.042 V    1.289 µA
ff_cold   2.9648 V    2.9685 V    3.0155 V   47 mV       2.919–3.013 V    0.571 µA
ff_hot    2.9903 V    2.9945 V    3.0425 V   48 mV       2.944–3.044 V    1.231 µA
sf_hot    2.9502 V    2.9555 V    3.0015 V   46 mV       2.902–3.006 V    0.741 µA
fs_cold   2.9924 V    2.9945 V    3.0415 V   47 mV       2.950–3.034 V    0.781 µA
========  ==========  ==========  =========  ==========  ===============  =========

The current is the largest of the three readings, and at every corner it is the reading with GOOD held low by the delay. The sizer's current with GOOD low is that of the DC state in which the comparator holds GOOD low, with MP5, the shorted units and the timer's reset conducting, and at tt it reads 0.827 µA against the held reading's 0.753 µA. With GOOD high the bench reads 0.714 µA at tt against the sizer's 0.713 µA.

Two of the 30 Monte Carlo samples at ff_cold, 14 and 30, stopped where GOOD rises on the way up, with a time step too small in the operating point that ngspice tries once the sweep's Newton iteration fails, so trip_fall_mc is not measured at ff_cold, and its figure above is that of the other 28 samples. Other options moved the failures to other runs, in runs of the bench outside signoff. With reltol = 1e-4 the nominal run at ff_cold and sample 15 at fs_cold stopped, and with ngspice's default gmin 11 of the first 75 runs. signoff/pending lists the row. The Monte Carlo's σ is 14.0 to 17.3 mV at the trip, so its 3σ of 42 to 52 mV exceeds the sizer's 41.1 mV by up to a quarter. The window keeps 76 mV to either edge at the worst corners.

========  ==============  ===============  ==============  ===================  ================
corner    delay, sizer    GOOD early,      GOOD early,     GOOD after dips,     GOOD until
                          10 µs ramp       10 ms ramp      VDD below 2.8 V      settled
========  ==============  ===============  ==============  ===================  ================
tt        280 µs          7.0 mV           6.1 mV          0.14 mV              0.14 mV
ss_cold   603 µs          7.3 mV           5.2 mV          0.09 mV              0.13 mV
ss_hot    176 µs          6.4 mV           6.4 mV          0.13 mV              0.13 mV
ff_cold   430 µs          8.1 mV           9.8 mV          0.06 mV              0.13 mV
ff_hot    124 µs          8.9 mV           7.1 mV          0.09 mV              0.09 mV
sf_hot    258 µs          9.1 mV           13.3 mV         0.11 mV              0.15 mV
fs_cold   298 µs          7.3 mV           4.3 mV          0.05 mV              0.12 mV
========  ==============  ===============  ==============  ===================  ================

GOOD stayed within a few millivolts of VSS on both ramps and after every dip, against 0.3 V. The delay is the sizer's prediction, from the release of the timer to HOLD's fall.

Checks against a second method
------------------------------

The swept falling trip at tt was compared with a transient ramp of VDD from 3.1 V to 2.85 V at 10 mV per ms on xschem's netlist, by ``make monitor-ramp-study`` on 2026-12-25 on the same machine. The sweep gave 2.9758 V and the ramp 2.9760 V, 0.25 mV apart against the 5 mV allowed. The study's sweep steps by 0.5 mV, which is why its figure differs from the bench's.

The sizer's predicted falling trip at tt, 2.9725 V, lies 3.0 mV from the bench's 2.9755 V, within the 15 mV share of the budget that the sizer is given, and the largest difference at any corner is 5.3 mV at sf_hot. About 1.5 mV of each is the benches' shunt on the divider's nodes. tests/test_monitor_sizer.py holds the trip at tt within that share and the current with GOOD high at tt within 5 %, with both benches run on the sizer's own subcircuit. It also compares the sizer's characterisation with hand figures: the PNP's slope with the model's emission coefficient times kT/q, the rhigh unit with the model's sheet resistance and width, and the reference current with both.

The sizer's delay at tt, 280.4 µs, was compared with a ramp of the cell from 0 V at tt, from the moment the timer leaves its reset to HOLD's fall. The ramp gave 274.7 µs, 2 % shorter, in a run of tests/test_monitor_sizer.py on 2026-12-25 on the same machine, and the test holds the two within 20 %.

Start-up
--------

tests/test_monitor_reference.py runs the reference at all seven corners. An .op from every node at 0 V gives the reference within 5 % of the sizer's prediction, and a sweep of VDD from 3.63 V to 2.5 V holds it within 1 % of its value at the corner's supply. A ramp of VDD from 0 V to the corner's supply in 10 µs with every node at 0 V brings it within 5 % of its DC value after 100 µs, and at tt a ramp of 10 ms brings it within 5 % by the time VDD reaches 2.85 V. The ramp bench and the dip bench start the reference again at every corner.

The .op alone does not show that the start-up works. With MS3 taken out of a copy of the cell before the start-up was mended, ngspice's .op from all nodes at 0 V still reached the reference at every corner, because its Newton iteration leaves the zero-current state. The same copy on the 10 µs ramp rested at 0.14 to 0.27 V after 100 µs at every corner. The copy was run once outside CI, on 2026-12-25 on the machine named under Results, and is not a planted fault.

The transients of a ramp from 0 V need a time step of at most 10 ns. With ngspice's own choice the 10 µs ramp stopped with a time step too small at ff_cold at 4.7 µs into the ramp, in a run outside CI on the same day and machine.

tests/test_monitor_dips.py runs the second review's case 1 at all seven corners. From GOOD high at 3.3 V, VDD falls to 1 V in 10 µs, stays there for 20 µs and returns to 2.6 V in 1 µs. GOOD stays at most 0.6 mV from the start of the return for 300 µs, and the reference recovers within 5 % of its predicted value at 2.6 V.

What the Monte Carlo leaves out
-------------------------------

The kit has no mismatch model for pnpMPA, so the Monte Carlo leaves out the PNPs' own mismatch. An error in their ΔVBE reaches the reference multiplied by R2/R1, which is 9, and the trip multiplied by the divider's ratio of 2.54 as well. A σ of 0.3 mV in ΔVBE would add 6.9 mV of σ at the trip, which raises the simulated 3σ of 51.9 mV at sf_hot to 55.9 mV in quadrature, still 78 mV inside the window. This is a hand estimate, not a simulation. The locked corners name no HBT corner, so pnpMPA is typical in every signoff run. The kit's HBT corners, which move IS by ±13 % and BF by ±24 %, are left to the crossings study.

Faults
------

tests/faults/divider_off_window.patch makes the sizer write eight divider units more than it chose. signoff's faults check applies it to a copy of the project, sizes and netlists the copy again, and runs trip_fall, which must fail. In ``signoff run signoff/bor.toml --only faults`` on 2026-12-25 on the machine named under Results, the copy's falling trip read 3.1955 to 3.2385 V at the seven corners on its schematic, so the fault is caught.

tests/faults/no_dip_reset.patch leaves out the timer's reset switches MD2 and MD3, so the delay that has run out once does not run again. signoff's faults check netlists the copy again and runs dip_unsettled, which must fail. In the same run the copy's GOOD stood at the full supply, 3.3 to 3.63 V, in 20 of its 21 runs at the seven corners, so the fault is caught. Since the comparator's LOW reaches GOOD through the same reset, the copy also loses the falling trip. At tt its dip read 2.72 to 2.80 V and its trip bench found no falling trip, in a run outside CI.

Open items
----------

The layout comes in step 8. signoff/pending lists every row with its figure on the schematic until then, and the two Monte Carlo samples at ff_cold that give no figure.
