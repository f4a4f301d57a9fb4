# Begora

Begora turns a crystal record and a 3.3 V supply into a sized, simulated, laid-out and signed-off block on IHP SG13G2. The oscillator is a Pierce crystal oscillator whose amplifier is a stack of CMOS inverter stages, after the paper A Low-Power CMOS Crystal Oscillator Using a Stacked-Amplifier Architecture. A brown-out monitor holds the oscillator's enable low until the supply is good.

The tool reads a case and its crystal record, sweeps gm/ID tables of the kit's HV devices at every locked corner, and sizes the oscillator core from them: the number of stacked stages, every device, the coupling, decoupling and feedback parts, the well-bias divider and the current source, with the gm margin, headroom and pushing predicted at every corner. The sizer also sizes the constant-gm bias generator with its start-up branch and active-RC low-pass, and predicts the stack current at every corner from that generator's simulated operating point. The amplifier stage xo_amp, the oscillator core xo_core and the bias generator xo_bias are drawn at the sizer's sizes, the output buffer xo_buf at its fixed sizes, and the core's rows are judged on its extracted layout. The whole block xo39m25 is drawn from those three cells, and the block's margin, current, enable, pushing and swing benches hold the locked rows to its extracted layout at every corner. The brown-out monitor bor is sized from its locked limits alone, with a bandgap reference of pnpMPA devices, a hysteretic comparator, a divider of equal rhigh units and a GOOD delay that runs again after every dip, and its trip, Monte Carlo, current, ramp and dip rows are judged on its schematic at every corner. Its layout is not drawn yet, and signoff/pending lists every part and figure that is still open.

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job for the default design, xo39m25: gm/ID tables, sizes of both designs, schematics, netlists and benches, layout, then `signoff run signoff/xo39m25.toml` and `signoff run signoff/bor.toml` |
| `make test` | everything that CI runs: the same build with the edge cases, the unit tests, the whole signoff runs of xo39m25 and bor, the prediction check on its report, the guard-ring check of the drawn stage, core, buffer and block, and the drawn checks of each edge case |

Both commands set up a virtual environment in `.venv` with the Python packages that Begora imports, each at the exact version of `constraints.txt`, so they run on a fresh machine that has the tools below. `.ci/run` installs any missing tool from Debian's packages, makes an empty HOME with a `.xschem` folder, builds the set-up targets one by one, calls `make test`, and prints signoff/pending and the wall time of each step.

`make tables` sweeps the gm/ID tables alone, and sweeps again only those whose models or sweep have changed. `make sizes` runs the sizer for both designs into build/sizes, for example `python -m begora size tests/cases/xtal_39m25.toml signoff/xo39m25.limits.toml`, and `make update-sizes` copies its output to the committed designs/NAME/sizes.toml, from which the views and layout are made. `make doc-figures` writes the generated tables and plot of the reference manual, and `make stack-bench` collects the extracted stack bench's figures of the last signoff run for the model's test. `make views` writes the schematics of xo_amp, xo_core, xo_bias, xo_buf and the top cell with the symbols that they place, netlists them with xschem, and writes the core's and the block's benches (`python -m begora views` and `python -m begora benches`), and `make update-views` copies them to designs/xo39m25. `python -m begora check prediction signoff/xo39m25.toml` compares the sizer's predicted margin with the top cell's gm_margin of the last signoff run at every corner, and `--row core_margin` with the core's own row. `make core-doc` writes the manual's tables of the core's margin bench from the last signoff run, and `make block-doc` the table of the block's rows. `python -m begora check guard_ring build/gds/xo_amp.gds build/gds/xo_core.gds build/gds/xo_buf.gds build/gds/xo39m25.gds` checks that a closed substrate-tie ring on VSS surrounds every device of each cell, as described in the reference manual under Oscillator core. `make layout` draws xo_amp, xo_core, xo_bias, xo_buf and the whole block xo39m25 into build/gds, and `make floorplan` draws the core's floorplan picture of the manual from its GDS. `make edges` sizes, netlists and draws xo_amp, xo_core and xo_bias for the sizer's cases at the layout's edges into build/edges/NAME, the one-stage copy of the 39.25 MHz case at Rm = 30 ohm (39m25_rm30) and the 24 MHz copy at Rm = 50 ohm (24m_rm50), each against the limits of the design that it copies. `signoff run signoff/edge.toml -D design=NAME --only drawn` runs DRC, LVS and extraction on one of them, because that configuration holds no bench. `python -m begora case tests/cases/xtal_39m25.toml` reads a case and prints the crystal's derived figures. `make sizes` also sizes the monitor, `python -m begora size-monitor signoff/bor.limits.toml`, and `make views` writes its schematic, netlist and benches (`python -m begora views designs/bor/sizes.toml --monitor` and `python -m begora benches designs/bor/sizes.toml build/benches/bor --monitor`), which `make update-views` copies to designs/bor.

Five studies run outside CI. `make cycle-cost` measures the simulation cost of the drawn core, extracted and as a schematic, as described in the reference manual under Simulation cost. `make swing-study` compares the swing bench at tt with a closed loop of the whole crystal model and with a finer step, and measures its cost on the extracted cells, as described in the reference manual under the block's steady swing. `make gmid-accuracy` compares table lookups with direct ngspice runs at random points, as described under gm/ID tables. `make resolution` measures how far each figure of the sizer moves when every table value moves by one unit in its last place, as described under Reruns and resolution. `make monitor-ramp-study` compares the monitor's swept falling trip at tt with a transient ramp of 10 mV per ms, as described under Brown-out monitor bor.

## Tools

| tool | use |
| --- | --- |
| Python 3.11 with venv | the tool, its tests, KLayout's Python module and matplotlib for the manual's plot |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | models, xschem symbols and the SG13_dev PCells |
| xschem | netlists the generated schematics |
| ngspice | every simulation |
| KLayout, Magic and Netgen | used by signoff for DRC, extraction and LVS |
| `signoff` | the project's sign-off |

`signoff` runs the kit's KLayout DRC deck, LVS by Magic's extraction and Netgen, Magic's RC extraction, and every row of the specification on the extracted netlists at every corner. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, so the block is not signed off. Signoff's LVS by Magic and Netgen is the sign-off. The kit's KLayout LVS deck is not run, so no second LVS stands beside it.

## Layout of the repository

| path | contents |
| --- | --- |
| `begora/` | the tool |
| `designs/xo39m25/` | the sizes of the 39.25 MHz design, its generated schematics and symbol, and its generated benches |
| `designs/xo24m/` | the sizes of the 24 MHz design |
| `designs/bor/` | the sizes of the brown-out monitor, its generated schematic and symbol, and its generated benches |
| `benches/` | ngspice benches that signoff runs |
| `signoff/` | one configuration per design and one for the monitor, the edge cases' configuration, the locked limits files and the pending list |
| `tests/` | unit tests, their input cases, fixtures and planted faults |
| `studies/` | measurements outside signoff |
| `doc/` | the reference manual |

The specification under `signoff/*.limits.toml` and `tests/cases/xtal_*.toml` is a locked copy and is never edited here.
