gm/ID tables
============

Design
------

The sizer reads the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos from tables swept in ngspice, one table for each device at each pair of MOS corner and temperature that the specification names. ``begora/gmid.py`` writes the sweep decks, runs them, and reads the tables back with interpolation.

``make tables`` builds the tables of the corners of signoff/xo39m25.limits.toml under build/tables. It runs ``python -m begora tables``, which sweeps a table again only when its key has changed. The key is a SHA-256 digest of the sweep deck and of the kit's files that decide the HV MOS models: cornerMOShv.lib, sg13g2_moshv_mod.lib, sg13g2_moshv_parm.lib, sg13g2_svaricaphv_mod.lib, psp103.osdi and the kit's .spiceinit. A table whose key differs from the current one is refused when it is read.

Sweep
-----

Each sweep is one ngspice process with one thread, in a folder of its own under build/tables/runs. The sweeps run in parallel, one on each core. One deck holds thirteen devices of 10 µm in one finger, one for each length, all on the same gate, drain and body sources, so each DC analysis sweeps every length at once. The control block steps the drain and the body and sweeps the gate.

======  ======================================================================  ======
axis    values                                                                  count
======  ======================================================================  ======
L       0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0 and 4.0 µm  13
VSB     −0.5 to 0 V in steps of 0.1 V, then to 3.5 V in steps of 0.25 V         20
VDS     0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.65, 2.2, 2.75, 3.3 V  14
VGS     0 to 3.3 V in steps of 25 mV                                            133
======  ======================================================================  ======

Voltages are magnitudes in the device's own sense, so a PMOS is swept with its gate and drain below its source. A negative VSB is forward bias: an NMOS body above its source, or a PMOS well below it. With forward bias the current changes by a factor of about 20 over 0.25 V, so that side is swept in finer steps. The upper NMOS bodies of a stack of three or four stages lie up to 3.5 V below their sources.

The seven corners of the 39.25 MHz specification are seven pairs of process and temperature, so ``make tables`` runs 14 sweeps. Each sweep makes 280 DC analyses (20 body by 14 drain voltages) of 133 gate points for 13 devices, 484,120 operating points. In all the build runs 3,920 DC analyses and 6,777,680 device operating points.

Quantities
----------

============  =====  ==================================================================
quantity      unit   source
============  =====  ==================================================================
id_per_w      A/µm   the magnitude of PSP's channel current ids, over W
gm_id         1/V    PSP's gm over that current
gds_id        1/V    PSP's gds over that current
cgg_per_w     F/µm   PSP's cgg plus the gate overlaps cgsol and cgdol, over W
cgd_per_w     F/µm   PSP's cgd plus the overlap cgdol, over W
cdd_per_w     F/µm   PSP's cdd plus cgdol and the drain junction cjd, over W
============  =====  ==================================================================

PSP's cgg leaves out the overlap capacitances, which the pins see too, so the table adds them. The gate-to-bulk overlap has no operating-point output and stays out. cdd_per_w is the capacitance of the drain with the gate, source and body held, junction included, and cgd_per_w is the part of it that goes to the gate. The junction is that of a single-finger device of 10 µm.

Far below threshold PSP gives channel currents of zero or of numerical noise. Where the current is zero, gm/ID is negative or above q/kT, or gds/ID is not positive, the table holds no gm_id and gds_id. In the PMOS tables these points carry less than 0.4 pA per µm, up to a gate voltage of 1.125 V under the largest reverse bias. In the NMOS tables they lie only at 0.5 V of forward bias and gate voltages of 0.175 V and below, where PSP reports no channel current. A lookup that reaches such a point fails with a message that names it.

Lookup
------

A lookup takes the device, a corner of the specification by name, a quantity, L, VSB, VDS and VGS. It interpolates with a cubic through the four nearest grid values on each axis, shifted inwards at a table's edges. The drain current and gds/ID are interpolated in their logarithms. ``vgs_at`` inverts the drain current along VGS by bisection on the same interpolation.

A value outside an axis fails with an error that names the device, the corner, the axis and the value. Nothing is clamped. A table file that is cut short, whose data does not match its checksum, whose header is unreadable or of another format, or whose axes do not rise, fails to load with an error that names the file.

File format
-----------

A table file begins with one line of JSON that holds the device, process, temperature, width, axes, quantities, units, key and a SHA-256 digest of the data. Little-endian 32-bit floats follow, one array for each quantity with its axes in the order L, VSB, VDS and VGS. A table takes 11.6 MB, and the 14 tables take 162.7 MB. Two builds give the same bytes, which a unit test checks by building every table and every finger-width table a second time.

Finger width
------------

A device's current per µm at a given VGS and its gm/ID depend on its finger width, and the tables hold fingers of 10 µm. A finger-width table for each device and corner holds the VGS and gm/ID of a diode-connected single-finger device at each length of the tables, at finger widths of 1, 2, 5, 10, 20, 50, 100, 200 and 500 µm, at 1 nA to 3 µA per µm in steps of about 3, and at VSB of −0.5, −0.25, 0, 1, 2 and 3.5 V. One deck holds a diode-connected device of every length and finger width on one gate and sweeps that gate from 0 to 3.3 V in steps of 10 mV at each VSB, and the VGS at each current per µm is interpolated along the sweep in the logarithm of the current. A density that a device does not reach within 3.3 V is stored as null, and a lookup next to it fails. The lookup interpolates linearly in L and VSB and in the logarithms of the finger width and the current per µm, and returns the shift of VGS and the ratio of gm/ID against the 10 µm finger. At ss_cold and L = 0.45 µm an NMOS finger of 62.5 µm needs 16 mV more than one of 10 µm at 0.13 µA per µm, while the PMOS shift stays within 3 mV for fingers of 5 µm and wider. The file is one line of JSON of about 110 kB with the same key scheme as the tables, named like its table with the extension .wid.

Accuracy
--------

The unit tests compare each quantity with a direct ngspice run of the same device at points off the grid on every axis, for an NMOS at tt and two PMOS points at ss_cold, and require 2 %. The run takes the current, gm and gds from an .op, the gate capacitance from an .ac of the gate and the drain capacitances from an .ac of the drain, both at 1 MHz. The second PMOS point is the stage's PMOS with 0.4 V of forward bias on its well, where steps of 0.25 V on the VSB axis read gm/ID 8.5 % high before the forward side was swept more finely. A further test compares the finger-width shift of a 62.5 µm NMOS finger at ss_cold with two diode-connected devices in ngspice, within 2 mV.

``make gmid-accuracy`` runs the study in studies/gmid_accuracy. It compares lookups at 60 random points with seed 1, drawn over the whole range of the tables with VGS above 0.5 V, with the same direct runs as the unit tests. Its run on the tables described here, on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, gave these deviations.

============  =======  ===============  ======  ==========================
quantity      largest  90th percentile  median  lookups in the off state
============  =======  ===============  ======  ==========================
id_per_w      1.49 %   1.12 %           0.14 %  0
gm_id         1.23 %   0.16 %           0.01 %  1
gds_id        5.07 %   1.44 %           0.43 %  1
cgg_per_w     2.89 %   0.84 %           0.04 %  0
cgd_per_w     8.34 %   0.64 %           0.00 %  0
cdd_per_w     7.03 %   2.80 %           0.37 %  0
============  =======  ===============  ======  ==========================

The largest gds/ID deviation lies at a long PMOS in weak inversion with 84 mV across it, where gds/ID changes steeply with VDS. The sizer's current source runs at 0.15 V or more. The largest deviation of the gate capacitance lies at a long NMOS in weak inversion, where the gate-to-bulk overlap that the table leaves out is a larger part of the whole. The largest deviations of cgd_per_w and cdd_per_w lie in strong inversion with the drain near the edge of saturation, where the intrinsic capacitances change quickly with VDS. The stack's devices sit deep in saturation, with VDS equal to VGS.

Build time
----------

``make tables`` from an empty build/tables took 62 s of wall time with two cores, for the 14 tables and the 14 finger-width tables. It was the tables step of ``.ci/run`` on a fresh clone, run on 2026-12-24 under ``taskset -c 0,1`` on an 8-core AMD EPYC virtual machine without AVX-512, so that only two cores served it.
