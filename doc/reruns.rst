Reruns and resolution
=====================

Design
------

Every file that Begora generates gives the same bytes when it is made again, on the machine that first made it or on any other x86-64 machine. This holds for the sizes files, schematics, netlists, benches, GDS, and the manual's generated tables and plot. Three measures keep it.

=====================================  ==========================================================================
measure                                how
=====================================  ==========================================================================
exact packages                         every Python package, pip and the build backend among them, is installed
                                       at the version of constraints.txt, and pyproject.toml names the same
                                       versions
one floating-point path                the generators run with numpy's CPU dispatch held to its baseline and
                                       OpenBLAS held to its Nehalem kernels and one thread, by ``HELD`` in the
                                       Makefile
figures on their steps                 every iterative solve runs until its result no longer depends on the path
                                       it took, and every figure is written on a fixed step of its kind, well
                                       above what its computation holds
=====================================  ==========================================================================

Nothing that Begora writes holds a date, a path of the machine that runs it or an unordered set, and GDS is written without timestamps.

Held paths
----------

numpy 2.4.6 chooses SIMD code for some functions at run time. For float64 exp and log of an array it runs kernels of its own on a CPU with AVX-512F and calls the C library's functions elsewhere, and the two differ in the last place for some arguments. ``NPY_DISABLE_CPU_FEATURES`` with the dispatch targets X86_V3, X86_V4, AVX512_ICL and AVX512_SPR holds numpy to its X86_V2 baseline, which every x86-64 machine that numpy supports has. OpenBLAS chooses its kernels by CPU as well, and ``OPENBLAS_CORETYPE=Nehalem`` holds it to kernels that need no AVX.

The unit tests run without these settings, so a machine's own paths are tried there. The test of the committed bytes runs the sizer of both designs in the test process, and a second test runs ``begora size`` for xo39m25 in a process with the held settings and compares its bytes with designs/xo39m25/sizes.toml. On a machine whose numpy finds no AVX-512, such as the 8-core AMD EPYC virtual machine of the runs in this manual, the two settings give the same paths, so there the second test stands in for a machine of another kind without being one. A third test checks that the held settings switch off every dispatch target of the installed numpy and that they match the Makefile.

A fresh clone on a machine whose numpy dispatches AVX-512 (X86_V4) rebuilt both committed sizes files, designs/xo39m25/sizes.toml and designs/xo24m/sizes.toml, to the same bytes with ``make sizes``. That run is the rerun on a second kind of machine.

The C library's own exp and log, which ngspice uses for the tables and numpy uses on the baseline path, choose an FMA variant by CPU. This path is not held. On the machine that reported the changed digits, the table of sg13_hv_nmos at tt swept again with the C library's FMA and AVX variants switched off had the same bytes. No other table was tried.

Solves
------

The stack model finds each diode-connected device's VGS by secant steps in the logarithm of the current, the first step from the tables' gm/ID, with a bisection wherever a step leaves the bracket or is not half the step before last. The solve ends when a step is below 1 pV. The secant also carries the slope of a PMOS well that follows VGS through the divider, which the tables' gm/ID leaves out. In one prediction of xo39m25 by begora/stack.py, run on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, three in five of the solves ended within ten table reads.

The solve used to end once a step fell below 1 µV, and its guard compared the bracket with exactly half its former width. A change in the last place of exp or log could then turn one Newton step into a bisection and move the returned VGS by up to 1 µV. That moved the predicted pushing, which is a frequency difference of a few parts in 10⁸, by up to 0.4 % of itself. On 2026-12-24, on an 8-core AMD EPYC virtual machine without AVX-512, the prediction of the committed design by begora/stack.py with every float64 exp and log moved one unit down gave 0.0350367 ppm at ss_hot and 0.0248682 ppm at ff_hot and an M² · δ of 5.625951, against 0.0350683 ppm, 0.0249558 ppm and 5.624826 with exact results. Written to three digits these are the 0.035, 0.0249 and 5.63 of the committed file of that time, against the 0.0351, 0.025 and 5.62 that the EPYC machine and the reporting machine wrote. With the solve as it is now, the same shifts up and down leave every pushing figure unchanged to 10⁻⁷ ppm and move M² · δ by 7 × 10⁻¹¹.

The other iterations of the sizer run a fixed number of steps. The least current is a bisection of 13 steps in the logarithm of the current, and the design current is rounded up to 10 nA. The source's knee is a bisection of 24 steps in VSD.

Resolution of each figure
-------------------------

Each kind of figure is written on a fixed step. A step is four significant digits of the figure's usual value, or three where the sizes file has always given three, and it is at least ten times the most that the figure moves when every table value moves by one unit in its last place. ``make resolution`` measures that movement. It writes copies of every table with each 32-bit value moved one unit up, one unit down, or up or down by four seeded draws, moves the finger-width tables' VGS and gm/ID by their rounding units of 0.1 µV and 10⁻⁶, and runs the whole sizer of both designs on each copy and on the tables themselves. The table below is the output of its run on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512, and it names the figure and the draw that moved most for each kind.

.. include:: generated/resolution.rst

No draw changed a size, a finger count, a capacitor or the design current, and every step is at least 20 times the largest movement. The power rows' currents end a bisection whose bracket is 0.06 % wide, so they are written to 0.1 µA although the draws did not move them. The figures of a design's own sizes, such as the feedback loss, the high-pass ratio and the gate resistances, do not depend on the tables and keep four significant digits.

Two machines can still write a figure differently if its exact value lies at a step's midpoint. The solves end far below the steps, so this needs a figure within about 10⁻¹¹ of its own value from a midpoint.

Not yet shown
-------------

The LEF, Verilog-A and CACE views are not written yet, so no rerun of them is shown. No machine of another architecture has rerun the generators.
