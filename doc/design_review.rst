Design review findings
======================

The first table holds the fourteen findings of the design review of the plan, and the second the four findings of the review of the revised plan. The third holds the six findings of the two reviews of the monitor. A further table holds defects that were found by running the tool, and the last one the state of the planted faults. Each row gives the case that failed, how much it mattered, the fix that the project adopted in the architecture and the locked specification, and the test or run that covers it now. Where a finding is not covered yet, the row names the part of the architecture's order of work that will cover it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every oscillator bench began from an operating point with EN already high, although a constant-gm loop can rest at zero current and FAST had no driver. A core whose bias never starts passed every row.
     - blocking
     - A start-up branch in the bias. FAST is driven by the chip, and the core must still start with FAST low. The locked row ``enable_settle`` is measured from an EN-low state, and the fault ``no_bias_startup`` removes the start-up branch.
     - Covered on the schematic of the block by the enable bench at every corner (row ``enable_settle``), which starts from an .op with EN low and reads a bias that never starts as the whole window, and by the fault ``no_bias_startup``, which reads 199 µs at every corner in signoff's faults check (see Oscillator block xo39m25). A probe of the enable transient also found a held state of the start-up at ss_cold, which the start-up now clears (see Bias generator xo_bias). Not covered yet for the drawn block. The start with FAST held low has no row and was not run at every corner.
   * - 2
     - At ss, -30 °C and 2.97 V a two-stage stack of 1 µm devices leaves only 40 to 110 mV for the current source. The source falls into triode at the lowest supply, and the stack loses current and gm there.
     - fails ``gm_margin`` and ``pushing``
     - N = 2 at every corner with L near the minimum, rppd for the bias resistor, and the headroom held by the sizer as a hard constraint with at least 0.25 V for the source at the largest bias current. Signoff can neither compare nor extract an isolbox, so the upper NMOS body stays on the substrate and each PMOS well takes 0.3 to 0.4 V of forward bias instead.
     - Partly covered by the stack bench on the drawn and extracted stage ``xo_amp`` (``benches/xo_amp_stack.sp``, rows ``stack_budget``, ``well_current_bottom`` and ``well_current_upper`` of ``signoff/xo39m25.toml``) in the run ``signoff run signoff/xo39m25.toml``, and by the sizer's headroom rule. The bench measures two stacked stages at 30 and 40 µA at the seven locked corners, with each PMOS well on its own TOP and 0.3 V and 0.4 V below it. The sizer holds at least 0.25 V and the source's knee for the source at every corner's own supply, and ``tests/test_sizer.py`` holds the check just past 0.25 V at 2.97 V. The margin bench on the extracted layout of xo_core measures the source's VDS at every corner (row ``core_source_vds``), 0.311 V at ss_cold at the least, and a margin of 4.24 there (see Oscillator core xo_core). Not covered yet for pushing, which comes with the pushing bench.
   * - 3
     - A one-stage core needs about 60 µA for a margin of 3 at ss and 80 °C, and about 105 µA at ff_hot, before the bias current is counted.
     - fails ``core_current``
     - The sizer reports N = 1 as a miss of ``core_current`` and never chooses it silently.
     - Partly covered by the sizer's power analysis and its outcome for every N in designs/xo39m25/sizes.toml (see Stack model and sizer). With a stack current that does not change over the corners, N = 1 needs 65.9 µA at ss_hot and meets ``core_current``. The sizer does not choose it, since N = 2 needs half that current, and reports its figure. The sizer's choice of N now counts the bias generator's current at every corner. For the locked case N = 1 holds with 63.25 µA. For a crystal of 50 Ω (tests/cases/sizer/xtal_39m25_rm50.toml) N = 1 misses ``core_current`` once the bias is counted, and the sizer stops and names that miss (``tests/test_one_stage.py``, figures in Stack model and sizer).
   * - 4
     - Pushing taken from Im(Y)/ω of the core as a load capacitance reads 2.04 ppm where the true spread is 0.38 ppm. Taken from the series capacitance of the core alone it reads zero for a design that really moves 1.06 ppm.
     - false fail or false pass of ``pushing``
     - Ceff = −1/(ω · Im Z) across the crystal pins with C0, the board capacitors and the core, and f = fs (1 + Cm / Ceff)^½ at 0.9, 1.0 and 1.1 times the supply.
     - Partly covered by the unit tests of ``begora/pierce.py`` in ``tests/test_pierce.py``. They hold Ceff of the pin network with an ideal transconductor at 8.167 pF at gm = 0 and 8.061 pF at a margin of 3, the spread of 0.384 ppm for ±3 % of gm at a margin of 3, the 2.04 ppm that Im(Y)/ω of the core reads, and the zero spread that the series capacitance of the core alone reads. Not covered yet for the pushing bench at ff_cold and ss_cold, which comes with the whole core layout.
   * - 5
     - The spread grows with the square of the margin, so the strongest corner caps the margin from above. With the paper's bias, whose RN moves by 3 % over the supply range, the spread reaches 1.3 ppm even when read correctly.
     - fails ``pushing``
     - A cascoded bias generator and a long-channel current source keep the gm change within 2 % from 2.97 to 3.63 V. The sizer predicts the spread at every corner and holds it at 1.0 ppm, as finding 17 of the review of the revised plan corrected the bound.
     - Partly covered by the sizer, which predicts the spread at every corner by the pushing row's method and holds it at 1.0 ppm, with the bound of finding 17 as a cross-check. ``tests/test_sizer.py`` holds two designs at 0.997 and 1.004 ppm. The prediction reads the bias generator's PBIAS from its operating point at each of the three supplies, and the largest gm change is 0.60 %, at sf_cold. Not covered yet for the pushing bench, which comes with the whole core layout.
   * - 6
     - Swing transients of 300 cycles ended before the self-bias loop had settled, so the bisection landed near twice or half the true amplitude.
     - fails ``swing_out`` in either sense
     - One slow ramp of the forced motional current after a settling phase, a settle test that fails the bench and prints the cycles used, and the DC loop's time constant bounded by the sizer to 500 cycles.
     - Partly covered by the sizer, which bounds the slowest natural mode of the core and the well filter to 100 cycles, as the revised plan asks, at every corner (at most 80 cycles for xo39m25). Not covered yet for the swing bench, which comes with the whole core layout, and a test in which the swing at tt agrees within 2 % with a fixed-amplitude run of 10,000 cycles.
   * - 7
     - The first cycle counts of the benches came to about 52 CPU-minutes per oscillator design, and the 60,000-cycle noise run was still too short to resolve 1 kHz.
     - exceeds the CI budget
     - Start-up from σ of the margin bench and the enable bench, swing in one ramp of 4,000 cycles, noise in a CI form of 20,000 cycles at tt with a long form outside CI, seven corners, and the CI table set from the measured cost of one cycle.
     - Partly covered by the cost of one simulated cycle of a stand-in core, given in *Simulation cost*. ``.ci/run`` prints the CI wall time of every run. Not covered yet for the bench budgets, which are set from that cost as each bench is built.
   * - 8
     - The independent bench took its pin capacitances from the case and missed the 5.4 to 5.8 pF that the stack adds on OUT. A correct tool already differed by 1.45 times, so no tolerance could also catch a factor of two.
     - defeats the independent check
     - The independent bench measures its own pin capacitances from Y11 and Y22 and compares within 20 %.
     - not covered yet; copies of the tool patched to report twice and half the margin, which must fail against the independent bench when it is written
   * - 9
     - On a 10 µs supply ramp the divider tap follows VDD within 1 µs while a sub-µA reference needs about 12 µs, so GOOD rises near 2.8 V on a reference that is not yet valid.
     - fails ``enable_early``
     - A pull-down holds GOOD low until a delay longer than the reference's settling time at ss and -30 °C has expired. The row takes the worse of 10 µs and 10 ms ramps from all nodes at 0 V.
     - Covered on the schematic of bor by the ramp bench at every corner (row ``enable_early``), with ramps of 10 µs and 10 ms from every node at 0 V. GOOD reached at most 13.3 mV while VDD was below 2.8 V, in the run named under Brown-out monitor bor. The delay that holds GOOD low after the reference has started is sized to 2.5 times the reference's settling at ss_cold. Not covered yet for the layout.
   * - 10
     - At 2.97 V the monitor sits inside its hysteresis band, so the operating point can land in either state or leave the comparator output half-way, at 0.82 V with 2.87 µA drawn. Resistor-set currents at ff_hot are 1.7 times those at tt.
     - fails ``monitor_current``
     - The operating point is found in both output states by .nodeset and the larger current is reported. The output stage is starved, and the budget is set at ff_hot, which gives about 1.1 µA at tt.
     - not covered yet; the monitor bench at ss_hot on a copy that trips at exactly 2.97 V, which comes with the brown-out benches
   * - 11
     - A falling trip anywhere in its window of 2.82 to 3.12 V may hold EN high down to 2.82 V, below every oscillator corner.
     - gap between the two blocks
     - The locked row ``gm_margin_low`` asks for a margin of at least 1.5 at 2.82 V at ss_cold, ss_hot and sf_cold, and the sizer centres the trip in its window.
     - Partly covered by the sizer, which predicts the margin at 2.82 V at ss_cold, ss_hot and sf_cold with the current that the source then gives and holds it at 1.5. The margin bench on the extracted layout of xo_core measures 4.23, 3.22 and 4.27 at 2.82 V at those corners (row ``core_margin_low``). Not covered yet for the top cell, whose stack current comes from the bias generator, and for the system bench.
   * - 12
     - The gm/ID tables swept VSB from 0 to 1.5 V and VDS near mid-range only. Forward body bias, a substrate body above 1.5 V and a current source at 70 to 400 mV all lay outside them, and a clamped lookup read the edge without warning.
     - misranks the design options
     - VSB from −0.5 to 2.5 V, VDS from 50 mV, and a lookup outside a table raises an error.
     - Covered by the unit tests of ``begora/gmid.py`` in ``tests/test_gmid.py``, run by ``make test`` on the tables that ``make tables`` sweeps. The tables span VSB from −0.5 to 3.5 V, with 0.1 V steps on the forward side, and VDS from 50 mV to 3.3 V. A lookup just past each edge of each axis fails, and lookups at one NMOS and two PMOS points off the grid agree with a direct ngspice .op within 2 %, one of them at 0.4 V of forward bias on the well.
   * - 13
     - A crystal check that reads frequency_hz as the series frequency needs more than 210 ppm of tolerance and then accepts an Lm mistyped in its sixth digit.
     - admits a garbled record
     - The load frequency from Lm, Cm, C0 and CL must equal the record's frequency within 1 ppm.
     - Covered by the unit tests of ``begora/case.py`` in ``tests/test_case.py``. Both locked records pass, the 39.25 MHz record with Lm mistyped in its sixth digit (tests/cases/case/mistyped_inductance.toml) fails at 1.14 ppm, and the 24 MHz record with its sixth digit changed fails too.
   * - 14
     - Halving the width of one stacked device moves the margin by only 1.7 to 1.9 %, because the source fixes the stack current. The ``gm_margin`` row then fails only if the worst margin lies within 2 % of 3.
     - the required fault is likely missed
     - The sizer predicts the patched margin at every corner, and the device whose halving costs most is the one patched. A fault that is not caught is listed as a miss with those figures. The margin target is never lowered.
     - Partly covered by the sizer, which writes the margin with each stacked device halved in turn into the [halved] tables of designs/xo39m25/sizes.toml and names the costliest. Halving the bottom stage's NMOS costs 0.6 % at ss_hot, from 3.029 to 3.010 predicted, and ``tests/test_sizer.py`` holds the model's loss of that device's gm against an ngspice .op within a fifth. The fault halved_input_width plants that halving in the layout and is missed, as Planted faults below gives. The two faults of the core's layout, open_gate_bias and broken_guard_ring, are planted and caught (see Planted faults below).

Cases from the second review
----------------------------

Two cases were filed in the project's issue tracker after a second reading of the plan. Nothing was simulated for either. Both held for the plan, and the project adopts the rule given with each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - Case
     - Failing case
     - Rule
     - State
   * - 1
     - VDD stays at 3.3 V long enough for the monitor's start-up delay to expire, falls to 1 V for 20 µs, which collapses the reference, and returns to 2.6 V within 1 µs. Nothing re-arms the delay, and its sub-µA timing node keeps its charge through the dip. The comparator can then raise GOOD at 2.6 V before the reference has recovered and enable the oscillator below its lowest supply.
     - The delay is reset quickly whenever VDD falls below the trip or the reference collapses, and then runs again in full. The system bench adds fast dips to 0.5, 1 and 2 V that return to 2.6 V.
     - Covered for the monitor's schematic by ``tests/test_monitor_dips.py`` at all seven corners: from GOOD high at 3.3 V, VDD falls to 1 V in 10 µs, stays there for 20 µs and returns to 2.6 V in 1 µs. GOOD stays at most 0.6 mV from the start of the return for 300 µs, and the reference recovers within 5 % of its predicted value at 2.6 V. Not covered yet for the oscillator, which comes with the system bench.
   * - 2
     - The architecture's pushing bound M_max² · δ ≤ 0.7 is 100 times too tight for δ in percent. Its own figure of 0.043 ppm × M² per 3 % of gm change and the 1.0 ppm limit give M² · δ ≤ 3 / 0.043, about 70, with δ in percent. At M = 3 the stated bound would demand δ ≤ 0.08 %, and it would reject a design with M = 4 and δ = 2 %, which moves about 0.46 ppm (0.043 × 16 × 2 / 3) and meets the row.
     - Superseded by finding 17 of the review of the revised plan: the coefficient of 0.043 ppm was twice too large. The sizer predicts the spread by the pushing row's method and holds it at 1.0 ppm, and M² · δ ≤ 139 is a cross-check only. A test puts one design just below and one just above 1.0 ppm.
     - Covered by ``tests/test_sizer.py``, whose two designs give 0.997 and 1.004 ppm by the row's method.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The CI budget came from a stand-in core without the output buffer, although the locked swing and noise rows are held by the whole block. A three-inverter buffer raised the CPU time of a cycle by 38 %, and the swing and noise benches would overrun their step on two cores.
     - exceeds the CI budget
     - A budget of 16 minutes for each oscillator design, and the cost of a cycle measured again on the drawn block with xo_bias and xo_buf before the swing and noise benches are built.
     - Partly covered by ``.ci/run``, which prints the wall time of every step. Not covered yet for the cost measurement on the whole block, which comes with the whole block's layout.
   * - 16
     - The headroom was checked at 2.97 V only, although ``gm_margin_low`` runs at 2.82 V at ss_cold, ss_hot and sf_cold. A design at the 0.25 V floor at 2.97 V would leave 0.10 V for the source at 2.82 V.
     - fails ``gm_margin_low``
     - The sizer also checks the three corners at 2.82 V, with at least 0.15 V for the source and a predicted margin of at least 1.5 with the current that the source then gives.
     - Covered for the sizer by ``begora/predict.py`` and ``tests/test_sizer.py``, which holds the check just past 0.15 V at 2.82 V. For xo39m25 the source keeps 0.163 V at ss_cold and 2.82 V with a predicted margin of 4.00. The margin bench at 2.82 V on the schematic of xo_core gives 0.163 V for the source and a margin of 4.27 at ss_cold (row ``core_margin_low``). Not covered yet on the top cell.
   * - 17
     - The pushing coefficient was twice too large. Ceff of an ideal transconductor moves the frequency by 0.021 ppm × M² for a 3 % rise of gm, and the earlier 0.043 ppm was the spread of a ±3 % change, so the bound M² · δ ≤ 70 stood for 0.49 ppm.
     - wrong sizer bound by a factor of two
     - The sizer predicts the spread at every corner with the pushing row's own Ceff calculation and holds it at 1.0 ppm. M² · δ ≤ 139 is a cross-check only.
     - Covered for the sizer by ``tests/test_sizer.py``, whose two designs give 0.997 and 1.004 ppm, and whose prediction agrees with an ngspice .ac of the same small-signal network within 2 %. The tests found that the cross-check is not conservative for this core: both designs have M² · δ of about 58, because the phase of the upper stage's transconductance and the core's losses also move with the current (see Stack model and sizer). Not covered yet for the comparison with the pushing bench, which comes with the whole core layout.
   * - 18
     - 10,000 cycles are a quarter of a 1 kHz period, so ``pn_1k`` can only be extrapolated, and a pure phase-diffusion fit reads 1 kHz about 9 dB high when the slope is near 11 dB per decade.
     - misreads a stretch row
     - The CI form of the noise bench fits a white phase floor and a diffusion term, and a long form outside CI is compared with it at both offsets.
     - not covered yet; the noise bench and its long form, which come with start-up, phase noise and FoM

Reviews of the monitor
----------------------

Findings 19 to 22 come from the review of the monitor's revision, and findings 23 and 24 from the review of the reordered plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The reference had no start-up that works. After a 10 µs ramp from 0 V with every node at 0 V it rested at 22 to 34 mV 50 µs later, and a delay reset while the reference has collapsed would hold GOOD low for ever.
     - blocks the mission
     - A start-up that works in DC. A weak always-on pull-up holds a detect node high, a mirror branch of the loop pulls it low once the loop runs, and while it is high an NMOS pulls the PMOS mirror's gate down.
     - Covered on the schematic of bor by ``tests/test_monitor_reference.py``, which at all seven corners runs an .op from every node at 0 V and a 10 µs ramp with every node at 0 V, each within 5 % of the reference's value, and a 10 ms ramp at tt, by the ramp bench at every corner and by the dip bench's return to the supply (see Brown-out monitor bor). The start-up was mended in the second half of step 6. MS2 on the NMOS pair's gate, with its source on VSS, released it at a few picoamperes, and on a 10 ms ramp the reference rested below 0.5 V at tt. MS2 now mirrors the pair onto a replica PNP. A copy without the start-up still passed the .op at every corner and failed the 10 µs ramp at every corner, in a run outside CI before that mend.
   * - 20
     - With the ΔVBE resistor under the diode-connected NMOS the loop gain is about 1 + gm·R1, and a downward sweep dropped the reference to 0.106 V inside the trip window.
     - breaks trip_fall, trip_rise and hysteresis
     - R1 sits under the NMOS whose drain is the PMOS mirror's diode, which gives a loop gain below one.
     - Covered on the schematic by ``tests/test_monitor_reference.py``, which sweeps VDD from 3.63 V to 2.5 V at all seven corners and holds the reference within 1 %, and by the comparison of the swept trip at tt with a transient ramp of 10 mV per ms, 0.28 mV apart (see Brown-out monitor bor).
   * - 21
     - The kit's rhigh mismatch model draws the sheet-resistance deviation with a mean of one standard deviation, so a ratio of unequal resistors shifts in every sample, and a coefficient fitted to the deviation from nominal reads the σ too high.
     - costs trip budget and misleads the sizer
     - Every ratio of the monitor is built from equal unit segments, and the matching coefficients are fitted to the spread of the samples.
     - Covered by begora/brownout.py, whose R1, R2, divider, tap and hysteresis are counts of one unit, by ``tests/test_matching.py``, which holds the fit to the spread about the samples' mean, and by signoff's trip_fall_mc at all seven corners on the schematic.
   * - 22
     - The monitor bench read both states of GOOD by .nodeset at the corner's supply, and at 3.63 V only the GOOD-high state exists in DC, so the GOOD-low current would be read at no such corner.
     - breaks monitor_current (false pass)
     - The bench reads GOOD high by .op and GOOD low from a transient to the corner's supply while the delay holds GOOD low, and reports the larger.
     - Covered on the schematic of bor by the monitor bench, which adds the current with GOOD held low by the delay after a ramp from 0 V, read at twice the reference's settling time, and by signoff's ``monitor_current`` at every corner, the largest of the three readings. At ff_hot the held reading was 1.231 µA and the largest reading of any corner 1.289 µA, at ss_hot, in the run named under Brown-out monitor bor.
   * - 23
     - A pull-down on GOOD, added in the second step to hold it low during the delay, drives against the output inverter's PMOS above the rising trip and drew 3 to 111 µA in probes.
     - breaks monitor_current by up to 55 times
     - GOOD is the comparator's decision gated by the delay in a NOR, built in the first step with its delay input tied to the done level, and the delay's current is reserved in the budget.
     - Covered on the schematic of bor, whose GOOD is the NOR of the delay's HOLD, RESTART and UNPOWERED, with the comparator's LOW acting through the timer's reset, and by the monitor bench's reading with GOOD held low at every corner (see finding 22). The sizer predicts the delay's currents and holds them within the reserve of 0.2 µA.
   * - 24
     - No bench exercises the delay's reset, since the trip bench is DC and the other benches start with every node at 0 V.
     - breaks the hold of EN until the supply is good, and no row sees it
     - A dip bench from the settled GOOD-high state gives a goal of GOOD at most 0.3 V while VDD is below 2.8 V, and a planted fault that cuts the reset must fail it.
     - Covered on the schematic of bor by the dip bench at every corner, whose rows ``dip`` and ``dip_unsettled`` are held to 0.3 V by two goals of signoff/bor.toml, 0.15 mV at most in the run named under Brown-out monitor bor, and by the fault ``no_dip_reset``, which ``dip_unsettled`` catches (see Planted faults below). Since the comparator's LOW reaches GOOD through the same reset, that copy also fails ``dip`` and the trip rows.

Defects found in use
--------------------

These defects were found by running the tool, after the reviews. Each row names the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - On a machine without AVX-512 the sizer wrote three figures of designs/xo39m25/sizes.toml with another last digit, and CI failed on the committed bytes. numpy's float64 exp and log run their own kernels only on CPUs with AVX-512F and differ from the C library's in the last place. The stack model's diode solve stopped at 1 µV and its guard compared the bracket with exactly half its former width, so a last-place change could switch a Newton step for a bisection and move a predicted pushing by up to 0.4 %.
     - fails CI on some machines
     - Secant steps to 1 pV, so that the path does not show in any figure. Every Python package pinned in constraints.txt. The generators run with numpy's dispatch held to its baseline and OpenBLAS to one kernel set. Every figure written on a fixed step of its kind, at least ten times what a one-unit change of every table value moves it (see Reruns and resolution).
     - Covered by ``tests/test_sizer.py``, whose tests rerun both designs to the committed bytes in the test process, rerun xo39m25 with numpy's dispatch held to its baseline, and check that the held settings switch off every dispatch target and match the Makefile, and by ``make resolution`` outside CI, whose tests are in ``tests/test_resolution.py``. A fresh clone on a machine whose numpy dispatches AVX-512 (X86_V4) rebuilt both committed sizes files to the same bytes with ``make sizes``, which is the run on a second kind of machine (see Reruns and resolution).
   * - D2
     - A crystal for which the sizer picks one stage stopped with a division by zero while the sizes file was written, because the high-pass ratio of the gate coupling divides by CCG, which a single stage does not have. No test had sized a one-stage design.
     - blocks every one-stage design
     - The sizes file of a single stage holds no high-pass ratio and gives CCG and CCD as zero. The views and the margin bench of one stage are written without them.
     - Covered by ``tests/test_one_stage.py`` and ``make edges``. The test of the copy with Rm = 50 Ω (tests/cases/sizer/xtal_39m25_rm50.toml) checks that the sizer stops and names both misses. The two one-stage tests on that copy are expected failures, listed as begora:miss rows in signoff/pending, and none of their checks runs. The copy with Rm = 30 Ω (tests/cases/sizer/xtal_39m25_rm30.toml) is sized to one stage, its views are written and netlisted, and its core margin bench runs at tt within 25 % of the prediction. ``make edges`` makes its sizes, its views and the layouts of xo_amp, xo_core and xo_bias, which pass signoff's DRC and LVS in CI through the configuration signoff/edge.toml. The test also stops on tests/cases/sizer/xtal_39m25_rm60.toml, just past what one stage serves within ``core_current``.
   * - D3
     - A crystal sized to two stages at a low stack current, the copy of the 24 MHz record with Rm = 50 Ω (tests/cases/sizer/xtal_24m_rm50.toml) at 18.29 µA, got well-bias divider segments of 109.7 µm. They are longer than the 91.96 µm of room between the stage's gate band and its TOP, and the core's generator stopped. A one-stage crystal, the copy with Rm = 30 Ω, got 22 pF of decoupling in three units in a grid of two rows stretched to the core's height. The Metal5 that joins the rows and ties the column to the ring formed plates wider than 30 µm, and the kit's DRC failed Slt.c.M5 twice. A core drawn with the 9.5 nF of decoupling per stage that the sizer's rule gives at 100 µA and 1 MHz failed the kit's MIM.gR, which recommends at most 174,800 µm² of MIM on a chip.
     - blocks the layout of a design that the sizer writes
     - A segment longer than the room is drawn as the fewest rhigh pieces in series that fit, at most one grid step apart in length, and Netgen's series merge compares them with the schematic's one resistor of the segment's length. A Metal5 link of the decoupling sheet wider than 20 µm both ways is drawn as separate strips (see Oscillator core xo_core). The sizer names a design whose MIM in the block passes MIM.gR as a miss of the rule ``MIM area``.
     - Covered by both copies, which ``make edges`` sizes, netlists and draws and which signoff's DRC and LVS judge in CI through signoff/edge.toml. Also covered by ``tests/test_sizer.py``, which holds the MIM area just below and just past MIM.gR, and by ``tests/test_layout_core.py``, which draws a segment of 250 µm in three pieces, and the longest divider with the most decoupling that the sizer can write. The test derives the divider's bound from the search's least current, the highest supply and rhigh at half its nominal value, and the decoupling from the MIM that MIM.gR leaves beside the rest of xo39m25. That core, with segments of 30,012.6 µm in 351 pieces and 117 pF of decoupling per stage, passed the kit's DRC outside CI in ``signoff run --only drc`` of a configuration of its own, on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512.
   * - D4
     - The sizer's predicted pushing reads 2.2 to 3.0 times below the pushing bench on the block's schematic at every corner, since it holds the output buffer's load on OUT at a fixed estimate while that load follows VDDB (see Oscillator block xo39m25, Supply pushing). A design predicted just below 1.0 ppm could therefore miss the row.
     - weakens the sizer's pushing rule
     - Not fixed yet. The sizer would need the buffer's input capacitance at each of the three supplies.
     - Not covered by a test of the sizer. The row ``pushing`` itself is judged by the pushing bench at every corner.

Planted faults
--------------

The architecture plants seven faults, each a patch that signoff's faults check applies to a copy of the project. The table gives the state of each in the run of ``signoff run signoff/xo39m25.toml`` on 2026-12-24 on an 8-core AMD EPYC virtual machine without AVX-512 that first judged the drawn core, and for halved_input_width in ``signoff run signoff/xo39m25.toml --only faults`` on 2026-12-25 on the same machine, once the whole block was drawn. The monitor's faults are run by ``signoff run signoff/bor.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Patch
     - Caught by
   * - sum_for_product
     - C1 + C2 in place of C1·C2 in the critical-gm equation of begora/pierce.py
     - the tool's own test against the hand calculation, which fails
   * - no_bias_startup
     - the start-up branch of xo_bias removed, from its schematic and layout
     - ``spec:enable_settle``, 199 µs at every corner
   * - open_gate_bias
     - the wire from the upper stage's IN, where its feedback resistor meets its gates, to its coupling capacitors CCG removed from the core's layout. The stage cell is placed, not redrawn, so this is the core's part of the net.
     - ``lvs``, which finds gate2 split into the stage's gates and resistor end and the top plates of CCG2
   * - broken_guard_ring
     - a gap of 1 µm in the core's ring
     - the guard-ring check, which finds active area outside the largest closed ring, a stage's own
   * - halved_input_width
     - the lower stage's NMOS, which the sizer names as costliest, drawn with half its fingers in the core's layout. The copy keeps the stage's frame and pins, since the PMOS row is the wider.
     - not caught. ``spec:gm_margin`` on the extracted block reads 3.186 at ss_hot, its least, against the sizer's 3.010, and holds at every corner. signoff/pending lists every corner's figures.
   * - divider_off_window
     - eight divider units more than the brown-out sizer chose, written into the monitor's sizes file, which moves the falling trip above its window
     - ``spec:trip_fall`` on the schematic in ``signoff run signoff/bor.toml --only faults`` on 2026-12-25 on the same machine, 3.1955 to 3.2385 V at the seven corners
   * - no_dip_reset
     - the timer's reset switches MD2 and MD3 left out of the monitor, so the delay that has run out once does not run again
     - ``spec:dip_unsettled`` on the schematic in ``signoff run signoff/bor.toml --only faults`` on 2026-12-25 on the same machine, with GOOD at 3.3 to 3.63 V, the full supply, in 20 of the copy's 21 runs at the seven corners

