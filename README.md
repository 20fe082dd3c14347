# onloaddelay

onloaddelay times a sky130 driver cell into a resistive RC net. You give it a driver netlist, and it characterises the driver with ngspice 45 into Liberty, so that OpenSTA and Yosys can read it. It is written for the output drivers of an SRAM-style macro whose integrators time it behind long routes. A one-sigma figure for every point follows in a later release.

This release holds the characterisation path and the net half of the calculator. Five cells are characterised at all eighteen corners of the sign-off configuration and written as one Liberty file a corner:

| cell | kind | why |
|---|---|---|
| sky130_fd_sc_hd__buf_8 | buffer | kit anchor, from the kit's SPICE netlist |
| sky130_fd_sc_hd__clkinv_4 | inverter | kit anchor, from the kit's SPICE netlist |
| onloaddelay__inv_lvt_4 | inverter | own cell, lvt pair, pfet at its 0.35 um minimum length |
| onloaddelay__buf_hvt_16 | buffer | own cell, two stages, the largest size |
| onloaddelay__nand2_hvt_4 | nand2 | own cell, two arcs, the third cell class that Yosys's `abc -liberty` needs |

RC nets are generated from the kit's metal stack, written as SPEF and SPICE, and reduced to the pi model of the reference notes and to a three-section RC ladder. The driver stages of every inverter and buffer, own and anchor, are modelled at every corner, written into Liberty as CCS noise groups, and `onloaddelay calc` gives the driver pin's delay and slew on a net of a SPEF file, an extractor's included, with the effective capacitance of the reference notes on the pi and on the ladder and the table delay there, and every sink's Elmore and S2P wire delay, arrival and slew. Per-point sigma is not built yet. Everything that is not built yet, and every measured miss, stands on the pending list `signoff/pending`, which CI prints.

## Set-up

You need Python 3.11 or later with its `venv` module, and `PDK_ROOT` pointing at a folder that holds sky130A. The tools below must be on your PATH.

| tool | needed by |
|---|---|
| ngspice 45 | `make run` and `make test`, for every simulation |
| OpenSTA (`sta`) | `make test`, through `signoff` |
| Yosys | `make test`, for the mapping test and through `signoff` |
| `signoff` | `make test`, the project's sign-off command |

`make run` needs only ngspice and `PDK_ROOT`. The Python packages are numpy, scipy, pandas, matplotlib and liberty-parser, with pytest and mpmath (a 50-digit reference in the tests) for testing, all from PyPI, and every one of them was served.

The calculator's inner loops (the stepper of driver, net and receivers, the tree solve of the reduction and the moment recursion) are C in `onloaddelay/kernel.c`, which `make install` compiles with the system's C compiler (`cc -O2`, for the baseline x86-64 target, without `-march=native`) into `onloaddelay/_kernel.so` and the package loads with ctypes. No Python package was added for it. `.ci/run` installs gcc from Debian where no `cc` is found. A missing kernel, or one older than its source, fails by name and asks for `make install`.

## Running

    make run     # creates .venv, characterises the five cells at tt_025C_1v80, writes their Liberty and prints their delays
    make test    # installs, runs pytest, builds the five cells at all corners, maps a design onto each library and runs signoff

`make run` also times the example nets of `tests/cases/nets/` with the calculator and prints their driver-pin table, whose columns carry the names of the CSV of `onloaddelay calc` (section Calculator), with the net, its driver and the calculator's time in milliseconds (`calc_ms`) added, and under each net a line for each sink and edge with its Elmore and S2P wire delay, arrival and slew. After the install it took 36 s on eight cores from an empty build folder (`onloaddelay --build DIR run`, commit f7d8f80). `make test` took 47 minutes on two cores, including the install (section Budget).

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand on the pending list, a clean run ends with SIGNOFF OPEN.

The `onloaddelay` command takes these subcommands:

| command | does |
|---|---|
| `onloaddelay build --cells sample --corners all` | characterises and writes `build/lib/onloaddelay__CORNER.lib` |
| `onloaddelay characterise` | writes the tables in `build/tables/CORNER/` only |
| `onloaddelay liberty` | writes the libraries from existing tables |
| `onloaddelay run` | the work of `make run` |
| `onloaddelay gridstudy` | simulates every interval midpoint and cell centre and compares them with the bilinear lookup of the tables |
| `onloaddelay nets` | writes the verification nets as SPEF and SPICE into `build/nets/` |
| `onloaddelay playback` | drives the full tree and its reductions with each CI driver in ngspice (`--report FILE` writes the report) |
| `onloaddelay thevenin` | plays the Thevenin source of every arc and edge into a capacitor between the grid indices in ngspice (`--corner`, `--report FILE`), or with `--net` the source fitted at each verification net's Ceff into the full tree beside the transistor driver |
| `onloaddelay calc --lib LIB --spef SPEF --driver CELL --slew 40ps [--net NAME] [--receiver-lib LIB] [--csv FILE]` | the driver pin's delay and slew for a rising and a falling input (section Calculator) |
| `make bench` | times the NLDM deck of each cell, one run at a time, and the reduction, the S2P wire delay at every sink and the whole calculation of each verification net against its ngspice run |

`--cells` takes a comma-separated list or `sample`, and `--corners` a list or `all`. `--workers N` sets how many ngspice runs go at a time, 1 or more. Each run is one ngspice process on one thread, and the default is the number of cores the process may use. `--build DIR`, given before the subcommand, puts the run folders, tables and libraries under `DIR` instead of `build/`.

Every name is checked before anything runs or is written. A corner for which no tables exist keeps its earlier library, and the command says so. A run whose deck, included model files, ngspice version and parser version are all unchanged is not simulated again, so you can rerun a build after a change to one cell. Ctrl-C cancels the queued runs, ends the running ngspice processes and leaves no values for an unfinished run.

| exit status | meaning |
|---|---|
| 0 | done, and every cell is in its corner's library or is left out by a row of `signoff/pending` |
| 1 | a cell was left out for another reason (each is printed with its reason), a characterisation failed, or the grid study found a point outside 5% or 2 ps |
| 2 | the command stopped on an error named in one line: an unknown cell or corner, a garbled `cells/grids.toml`, a missing kit, a file that cannot be written, or a usage error |
| 130 | interrupted |

## Characterisation

Each own cell is a plain SPICE subcircuit in `cells/`, generated with its Verilog model by `python -m onloaddelay.cells` from one table of kinds, flavours and sizes. A size is a multiple of the unit pair of sky130_fd_sc_hd__inv_1, written as one device with `m=N mult=N`, because the kit's subcircuits read `mult` only in the mismatch term. The anchors are simulated from the kit's own netlist, with the parallel fingers of each device merged into one line with `m=N mult=N` for nominal runs. Fingers merge only where model, gate, body, every parameter and the drain and source pair agree. A merged device draws one mismatch sample, so Monte Carlo must use the unmerged netlist.

Device models are loaded from the named section of `libs.tech/combined/sky130.lib.spice`, expanded into the deck as `.param` and `.include` lines. The thresholds, slew derate and units are read from the header of `sky130_fd_sc_hd__tt_025C_1v80.lib` and written unchanged into every library.

Three decks are run for each cell and corner, each in its own folder under `build/runs/` with `set num_threads=1`:

| deck | measures |
|---|---|
| `nldm.sp` | cell_rise, cell_fall, rise_transition, fall_transition and the internal energy of both edges at every grid point |
| `pin_cap.sp` | input charge over the swing for a rising and a falling input, then the receiver runs below |
| `leakage.sp` | supply power in each static input state |

A cell with several inputs gets one NLDM and one pin capacitance deck for each input, with the other inputs held at the level that lets the output follow (high for a nand2). The NLDM deck loads the models once and loops over the grid with `alter`. The input is a straight ramp whose 20% to 80% time is the table's transition. The window and maximum step of each point are taken from the slower and the faster edge measured at the neighbouring point, and a window is doubled, at most three times, until both edges settle within 1% of the rail. A measure that fails, an edge that does not settle or a log that is cut short fails the cell at that corner, and the cell is then left out of that corner's Liberty. The input source must deliver charge on the rising input and take it back on the falling one, and a pin charge of the other sign fails the cell. Internal energy is the supply energy of an edge less the leakage of the state reached and, where the supply charges the load, the load's CV².

The pin capacitance deck goes on with the receiver runs. It loads the cell's output with the receiver load, four times the pin capacitance it has just measured, and ramps the input up and down at every input transition of the cell's grid. The charge into the pin from the start of each edge to the input's delay threshold, over that voltage step, is `receiver_capacitance1`, and the charge from there to the end of the settled half, over the rest of the swing, is `receiver_capacitance2`, as the CCS receiver model of the Liberty User Guide defines them. The two parts of an edge add up to its whole-swing charge. The same runs record the charge against the input voltage in 0.05 V steps for each edge and transition, kept with the cell's tables in `build/tables/CORNER/CELL.json`. Each input pin of the Liberty carries the four tables as a pin-level `receiver_capacitance` group on a template of its own, while `capacitance`, `rise_capacitance` and `fall_capacitance` stay the charge over the swing. OpenSTA 3.1.0 and Yosys read the group with no warning, but OpenSTA also stayed silent on a garbled one, so the project's own reader is the check that matters. At tt_025C_1v80, read back from the written Liberty and interpolated at 50 ps and 600 ps (fF):

| cell, pin | C1 rise | C2 rise | C1 fall | C2 fall | at 600 ps: C1 rise | C2 rise | C1 fall | C2 fall |
|---|---|---|---|---|---|---|---|---|
| onloaddelay__inv_lvt_4 A | 14.89 | 13.72 | 10.16 | 18.41 | 16.48 | 12.08 | 10.41 | 18.15 |
| onloaddelay__buf_hvt_16 A | 7.53 | 8.91 | 6.46 | 9.96 | 8.03 | 8.42 | 6.55 | 9.86 |
| onloaddelay__nand2_hvt_4 A | 9.95 | 14.32 | 10.16 | 14.13 | 10.50 | 13.75 | 10.43 | 13.81 |
| onloaddelay__nand2_hvt_4 B | 10.01 | 13.69 | 10.31 | 13.01 | 11.17 | 12.52 | 10.42 | 12.88 |
| sky130_fd_sc_hd__buf_8 A | 5.61 | 6.72 | 4.84 | 7.48 | 6.08 | 6.25 | 4.90 | 7.39 |
| sky130_fd_sc_hd__clkinv_4 A | 9.16 | 8.82 | 6.48 | 11.48 | 9.61 | 8.37 | 6.56 | 11.38 |

On a falling input the x4 lvt inverter takes about 10 fF up to the threshold and 18 fF after it, because its pfet turns on late and the Miller charge of its rising output comes on top. `tests/test_receiver.py` checks one input transition of each of the four tables against a second ngspice run of its own (an ammeter in series with the pin and a piecewise-linear input), within 2%.

The index grids are per cell, in `cells/grids.toml`. Both axes are geometric, from 5 ps to 1.5 ns and from 0.5 fF to the load at which the output transition reaches about 1.5 ns, and gain points where the grid study finds a midpoint or cell centre outside 5% or 2 ps. Every entry must be a finite positive number, and each axis must rise.

After the build, `tests/cases/yosys/small.v` is mapped with `abc -liberty` onto every library written, and no cell may stay unmapped.

## Nets

The wire resistance and capacitance per micron come from the kit's nominal technology LEF (`sky130_fd_sc_hd__nom.tlef`) for met1 to met4 at minimum width: RPERSQ over the width, and CPERSQDIST times the width plus twice EDGECAPACITANCE. For met1 that is 0.893 ohm and 0.0847 fF a micron. `onloaddelay.nets` builds seeded RC trees in three classes, cut into pi segments of at most 10 um:

| class | total length | shapes |
|---|---|---|
| short | 20 to 200 um | line, two branches |
| medium | 200 to 1000 um | trees with 2 to 8 sinks on unequal branches |
| long | 1 to 4 mm of met1 or met2 | lines, combs and trees |

One tree is written both as SPEF (IEEE 1481) and as a SPICE subcircuit whose ports are the driver pin and the receiver pins. The SPEF holds wire capacitance only, and `*CONN` names each receiver's cell and pin, as an integrator's SPEF does. The calculator models each receiver as section Receivers describes. The twelve verification nets are committed in `tests/cases/nets/` with a manifest of the generator calls and seeds, and `python -m onloaddelay.nets` writes them again. Their totals and rough Ceff lie at least 2% away from every load index of both CI drivers, so they test the tables between their points.

`onloaddelay.moments` computes y1 to y7 of the driving-point admittance by the leaf-to-root recursion of the reference notes (Static Timing Analysis, section Recursive Calculation of Moments of Y(s)) in scaled units, because the raw moments span about 70 decades. The pi model follows from y1 to y3, the transfer-function moments of every node from path tracing, and the Elmore delay from downstream-capacitance sums. `onloaddelay.ladder` realises the [3/3] Pade form of Y(s)/s as a ladder C1, R1, C2, R2, C3, R3, C4 by continued-fraction expansion, and falls back to fewer sections, with a flag, where an element would not be positive. On the 4 mm met1 line with a 2 fF receiver the ladder is C 12.18, 58.08, 96.35, 174.19 fF and R 379.0, 821.9, 1253.0 ohm.

`onloaddelay.wire` gives the S2P wire delay of the reference notes (section S2P Algorithm). `wire.s2p` is the notes' form at every node under a ramp at the driver pin: the two poles of the [1/2] Pade form of Y(s)/s from y1 to y4 (one pole where y2^2 - y1 y3 vanishes within rounding), two residues a node matching its DC gain and its Elmore delay, and the ramp response in closed form. A node whose response crosses a 20%, 50% or 80% level more than once, and every node of a net whose poles are not real and negative, gets no value and the flag `not monotonic`. At the far end of long lines one residue is negative and the response dips below zero before it rises, which is accepted: on long_04 at 40 ps the far end dips to -0.077 of the swing, and its wire delay is 470.97 ps against 481.05 ps in ngspice with the same ramp (`pytest -m spice tests/test_wire.py`).

The notes' form misses the sinks of branched trees, because the net's two poles belong to its slow far end: in a probe of every sink of the verification nets at 40 ps, the sink next to the driver on long_07 had 12.10 ps of S2P delay against 0.25 ps in ngspice, and the worst sink stood at 5.92 of the 5% or 2 ps bound. The calculator and the far-end study therefore take S2P by branches (`wire.s2p_branches`). The part of a tree below a node depends on the rest only through that node's voltage, so a sink's transfer function is exactly the product of one factor a branch on its path, the tree being cut at the root and at every branch point. Each factor takes the notes' two poles from y1 to y4 of its own branch's driving-point admittance, the recursive moments of the notes (section Recursive Calculation of Moments of Y(s)) taken at that branch, and matches the first three moments of its transfer function with two residues and a direct term. The direct term is the share of a step that reaches a node near the cut at once; without it a node a short way down a long trunk is timed as if it lay at the far end. The product is expanded in partial fractions, and its ramp response is searched for each level on 600 points and refined by Brent's method, so a level crossed twice is still seen and flagged. In the same probe, cuts alone left long_06 r1 at 1.85 of the bound, the third moment alone (no cuts) left long_07 r2 at 3.28, and both together 0.54. Nodes in the middle of a long single line, which no verification net holds as a sink, stay poorly timed: on long_04 at 40 ps the nodes a third of the way along lie 3.19 of the bound early (97.36 ps against 115.85 ps at node 117), listed on the pending list.

The S2P far-end bench (`python -m onloaddelay.benches.s2p_far_end`, signoff bench `s2p_far_end`) runs every sink of the twelve verification nets in ngspice under an ideal ramp of 40 and 250 ps slew at the driver pin, with a capacitor of its pin capacitance at each sink, and prints `s2p_far_end_share`, the worst 50% delay or 20% to 80% slew error as a share of 5% or 2 ps, and beside it `wire_model_share`, the worst delay error as a share of the wire model's part in the share table (2.5% of the wire delay, or 1 ps, half the bound's floor). It carries no corner, because the nets have one RC value for every corner and an ideal ramp takes no device model. A sink without an S2P value fails the bench by name. The `m2_sign` fault (`tests/faults/m2_sign.patch`) changes the sign of y2 in `wire.s2p_poles`, and the bench fails with it.

## Driver stages

A linear Thevenin source misses the driver-pin slew on long nets, so the calculator takes the pin waveform from a current-source model of each stage of the driver. `onloaddelay.stages` characterises every stage of the inverters and buffers alone, driven at its own input (the x16 stage of buf_hvt_16 at the internal node), with two decks a stage. The anchors' stages are taken from their merged kit netlists, as their NLDM decks are.

| deck | measures |
|---|---|
| `stage_dc.sp` | output current I(Vin, Vout), one nested DC sweep in 25 mV steps |
| `stage_ac.sp` | the two-port capacitance (input, output and both transcapacitances) from small-signal runs at 100 MHz on a 0.1 V grid |

Both sweeps run 0.5 V past each rail, because a fast input into a small load pushes the output past its rail, and the capacitances hold their edge values beyond the table. `onloaddelay.drive` integrates the stages with a lumped load or a ladder from a straight input ramp, with second-order backward differences and Newton on the bilinear tables. A buffer's internal node carries the first stage's output capacitance and the second stage's input and transcapacitance. The step is halved until a halving moves the pin's 50% delay and 20% to 80% slew by less than a tenth of the 5% or 2 ps bound. The calculator steps the same stages together with the net and its receivers in `onloaddelay.network`, on a step that follows a local error estimate (section Receivers).

`onloaddelay build` characterises the stage tables of every cell at every corner beside its NLDM tables, the nand2's too, because the calculator models a receiver by its stages. A cell whose stage decks fail is left out of that corner's Liberty. The Liberty writer puts them into each timing arc as `ccsn_first_stage` (and `ccsn_last_stage` for a buffer's second stage), with `dc_current` on a 0.1 V grid and the Miller capacitance of each input edge, which OpenSTA and Yosys read with no warning.

The model is held, in `tests/test_drive.py`, against the cells' own NLDM tables between their grid indices at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v80 (at most 0.17 of the 5% or 2 ps bound), and against the transistor driver in ngspice into the same three-section ladder on every verification net at tt_025C_1v80 (at most 0.11 of the stage-model share of 2.5% or 1 ps, 96 cases). The anchors are held against their NLDM tables at tt_025C_1v80 (at most 0.11 of the bound).

The nand2 cells have no stage model as drivers yet. A stage of one arc, with the other input held high, matches the tables from input A within 0.06 of the bound but misses them from input B by 2.70 of it (250 ps into 3 fF, output falling), because the series stack node floats and holds charge that a table over input and output voltage cannot carry. The nand2 is therefore written without CCS noise groups, cannot drive a net in the calculator, and the miss stands on the pending list. As a receiver it is modelled by the stages of the arc of its input pin.

## Calculator

`onloaddelay calc` times the driver pin of one net of a SPEF file. It steps the driver's stage model, the net and every receiver together from a straight input ramp, and reduces the net to the pi of the reference notes and the three-section ladder for the Ceff columns. For example, to time the driver pin of long_04, a 4 mm met1 line, with the inverter that *CONN names as its driver:

    onloaddelay calc --lib build/lib/onloaddelay__tt_025C_1v80.lib --spef tests/cases/nets/long_04.spef \
        --driver onloaddelay__inv_lvt_4 --slew 40ps --csv long_04.csv

| option | meaning |
|---|---|
| `--lib LIB` | the project's Liberty file of the corner, which must hold the driver; its operating condition names the corner |
| `--spef SPEF` | the SPEF file, wire capacitance only (`PIN_CAP NONE`, as OpenRCX writes it) |
| `--net NAME` | the net to time, as the SPEF names it after its name map; needed where the file holds more than one net |
| `--driver CELL` | the driving cell, which must be the cell that *CONN names on the driver pin |
| `--replace-driver` | time the net with `--driver` in place of the cell that *CONN names, or of the input port that drives it |
| `--receiver-lib LIB` | a further Liberty file, given once or more, read for receiver pin data only (capacitance and `receiver_capacitance`) |
| `--slew VALUE` | the input slew (20% to 80%) with its unit, such as `40ps` or `0.04ns` |
| `--tables DIR` | the folder of the corner's stage tables, the driver's and the receivers' (default `build/tables/CORNER/`) |
| `--csv FILE` | a CSV file for the rows |

The stage tables of another corner or supply fail by name, and so do a driver cell without tables. The calculator times the own inverters and buffers and the two anchors. A nand2 or a kit cell has no stage model, so put `sky130_fd_sc_hd__buf_8` or `sky130_fd_sc_hd__clkinv_4` in its place with `--replace-driver`. A receiver cell is looked up in `--lib` first and then in each `--receiver-lib` in the order given, and a receiver that none of them holds fails by name. The driver always comes from `--lib`.

Each example net of `tests/cases/nets/` names its own driver in *CONN, and `make run` times every one of them with it:

| driver | nets |
|---|---|
| onloaddelay__inv_lvt_4 | short_01, medium_01, long_01, long_04, long_06 |
| onloaddelay__buf_hvt_16 | short_02, medium_02, medium_03, long_02, long_03, long_05, long_07 |

The printout first names the receiver model that each sink took, one line a sink. The table and the CSV hold one row for each edge of the driver pin, then one row for each sink and edge. The edge is the edge at the driver pin and its sinks, so a rising input to an inverter gives the rows `fall`. In the CSV a driver row leaves the sink columns empty and a sink row the driver columns.

| column | unit | meaning |
|---|---|---|
| node | | the driver pin's node in the SPEF |
| edge | | rise or fall at the driver pin |
| driver_delay_ps | ps | input 50% to driver pin 50%, from the stage model |
| driver_slew_ps | ps | driver pin 20% to 80%, from the stage model |
| ceff_pi_ff, ceff_ladder_ff | fF | Ceff by the notes' iteration on the pi and on the ladder |
| ceff_delay_ps, ceff_slew_ps | ps | the arc's table delay and transition at the ladder's Ceff |
| ceff_pi_passes, ceff_ladder_passes | | passes of each iteration |
| elmore_ps | ps | a sink's Elmore delay, each receiver at its first receiver capacitance |
| s2p_ps | ps | a sink's S2P wire delay by branches: driver pin 50% to sink 50% under the pin's waveform of the stage model |
| arrival_ps | ps | input 50% to sink 50% |
| slew_ps | ps | sink 20% to 80% |
| flags | | what the row rests on, from the list below, and the reason of a Ceff that failed |

A sink's arrival and slew come from the pass that steps the driver: the reduced network keeps every sink whose receiver is a stage model or a receiver capacitance, and the pin's waveform reaches it through that network and that receiver. A sink at its pin capacitance (a kit cell without receiver tables) is not kept, and takes its arrival and slew from S2P by branches instead: the pin's waveform of the stage model is passed through the sink's transfer function, exactly on every straight piece of the stepped waveform and past its end as an exponential approach to the rail, so that a shielded net's fast start and slow tail reach the sink. There each receiver is a capacitor, at its first receiver capacitance up to the sink's 50% point and at its second after it. The design review (row R3) asks that arrivals use enough poles for each node's response and that S2P stay a reported column. On the receiver gates of the verification nets the S2P route alone misses the slew by up to 1.25 of the 5% or 2 ps bound (onloaddelay__buf_hvt_16 at tt_025C_1v80, long_05 r4, 260.49 ps against 277.83 ps), because a capacitor cannot follow a gate's Miller charge, while the stepped route lies within 0.08 (section Measured figures).

| flag | meaning |
|---|---|
| `extrapolated` | a table lookup left its grid: the Thevenin fit or the Ceff delay outside the slew or load index, or the stage model outside its voltage tables |
| `lower-order ladder` | the three-section ladder was not positive, so the net is timed on fewer sections |
| `coupling grounded` | the net has coupling capacitors, each grounded at full value |
| `driver CELL in place of OTHER` | `--replace-driver` timed the net with another cell |
| `port NAME without load` | an output port of the design is a sink with no `*L` load, so it adds nothing |
| `pin-capacitance receiver` | a sink's cell has neither stage tables in `--tables` nor `receiver_capacitance` in any Liberty given, so it is a capacitor of its pin capacitance, the model that section Receivers shows missing by up to 14% |
| `not monotonic` | on a sink row: the sink's S2P response crosses a level more than once, or a branch on its path has poles that are not real and negative, so it has no S2P figures |
| `does not cross L of the swing` | on a sink row: the sink's S2P response never reaches that level |

Every cell's tables run from 5 ps to 1.5 ns of input slew and from 0.5 fF up to a load that differs by cell: 700 fF for onloaddelay__inv_lvt_4, 2.3 pF for onloaddelay__buf_hvt_16, 750 fF for onloaddelay__nand2_hvt_4, 1.3 pF for sky130_fd_sc_hd__buf_8 and 780 fF for sky130_fd_sc_hd__clkinv_4 (`cells/grids.toml`). Outside them the nearest edge cell of each table is extended in the same bilinear form, and the row is flagged `extrapolated`. No such figure is checked against ngspice, so treat a flagged row as a rough estimate.

A one-resistor net whose driver pin has no capacitor is timed on its exact series-R load, a ladder whose first capacitor is zero. The pi and the ladder take a first capacitor below 1e-9 of the total as zero.

The command reads each Liberty file once with liberty-parser and keeps what it read in a cache file named by the SHA-256 of the file's content, under `$ONLOADDELAY_CACHE`, else `$XDG_CACHE_HOME/onloaddelay`, else `~/.cache/onloaddelay`. A later run on the same file reads the cache file and does not load liberty-parser, so that a whole `calc` on one net takes about half a second (section Measured figures). A changed Liberty file has another SHA-256 and is parsed again. A cache file of another format version, or one whose checksum does not match, is never read and is written again. A cache folder that cannot be written is passed over, and the run reads the Liberty file as before. A Liberty file with values that the cache cannot hold, such as expressions, is parsed at every run. The tests keep their cache files in a temporary folder of their own. Nothing removes old cache files, so clear the folder by hand when it grows.

Per-point sigma (`sigma_ps`) is not computed yet, and the command says so rather than printing zeros. The command exits with 0 when every row is complete, 1 when a Ceff iteration failed (its cells are left empty and the row's flags name the reason), and 2 on an error named in one line. Without `--net` on a file of several nets it lists them and exits with 2.

### Receivers

A receiver's input capacitance is not one number. Its devices' gate capacitance changes as they turn on, and once its output moves, the Miller charge through the gate-drain overlap comes on top. The calculator therefore takes, for each sink, the best model it finds:

| model | where | how |
|---|---|---|
| its stages | the corner's stage tables hold the receiver's cell (every own cell and both anchors) | the receiver's own stage model from its input pin, stepped with the net, its output loaded by four times its pin capacitance, as the reference gates are |
| its receiver capacitance | only a Liberty file holds its `receiver_capacitance` | a charge-defined element that takes `receiver_capacitance1` up to the input threshold and `receiver_capacitance2` beyond, each at the sink's slew from a first pass |
| its pin capacitance | neither | a capacitor, flagged `pin-capacitance receiver` |

The driver, the net and the receivers are stepped as one system: second-order backward differences on a step that follows a local error estimate (the corrector's distance from a quadratic predictor, held below 2e-4 of the supply a step), Newton at every step, and the crossings found on the quadratic through the last three points. Both input edges are stepped in one pass of the compiled stepper, on one step that follows the larger error of the edges still running. A tree of up to 64 nodes is stepped whole. A larger one is stepped on a reduction that keeps the driver pin and every modelled sink as node voltages and adds four blocks of moment vectors of every port over the other nodes (a congruence projection, so it stays passive). On the 4 mm line of long_04 that is 10 coordinates for 401 nodes. `tests/test_network.py` holds the reduction against the whole tree on every verification net, both bench drivers and their receivers' stages, 30 and 200 ps, both edges, pin and sinks, to the reduction's share of 0.5% or 0.2 ps, and the worst is 0.555 of it (medium_01, buf_hvt_16, 200 ps, pin falling, 15 coordinates for 76 nodes, at commit 0b88288). The Ceff iteration of the notes takes every sink at `receiver_capacitance1` of the pin's edge at the sink's slew, because its t50 sees the first part of the edge, or at its pin capacitance where no table is given.

Which model to build was decided by a probe against ngspice with the receivers as their own transistor netlists (`python -m onloaddelay.receiverstudy probe` at commit 6a29a75: tt_025C_1v80, the twelve verification nets, both bench drivers, 30 and 200 ps inputs, both edges). Each entry is the worst error over all cases and, in parentheses, its share of the 5% or 2 ps bound.

| candidate | pin delay | pin slew | sink delay | sink slew |
|---|---|---|---|---|
| the ladder of pin capacitances, as the calculator stood before | +14.48% (2.90) | +9.57% (1.91) | | |
| the whole tree, each receiver by its stages | +0.42% (0.08) | +0.57% (0.11) | +0.41% (0.08) | +0.44% (0.09) |
| the reduction keeping the sinks, each receiver by its stages | +0.42% (0.08) | -0.39% (0.08) | +0.41% (0.08) | +0.39% (0.08) |
| the reduction keeping the sinks, each receiver by its two-part `receiver_capacitance` | +1.52% (0.30) | +10.66% (2.13) | -1.13% (0.23) | +10.98% (2.20) |
| ngspice on the whole tree, each receiver a charge-defined element of its charge record at the slew its gate saw | -11.52% (2.30) | -4.71% (0.94) | -11.46% (2.29) | -5.68% (1.14) |

The same probe gives the notes' Ceff delay against the gates, as a share of its class bound of 10% or 4 ps. With every sink at its pin capacitance, as OpenSTA takes it, the worst is +14.84% (1.48, medium_03, inv_lvt_4, 30 ps, pin falling). With every sink at its first receiver capacitance it is +6.98% (0.70, long_06, inv_lvt_4, 30 ps, pin rising), a net whose receiver barely matters, so the worst left is the linear source's own error.

The worst case of the old ladder, of the two-part model and of the charge record is medium_03 with inv_lvt_4 at 30 ps, a net of eight receivers on 359 um of met3. Both ways of stepping with the receivers' stages meet the bound with a margin of ten, and the reduction that keeps the sinks was built, because it is as good and steps 7 to 44 coordinates where the whole tree holds up to 401 nodes. The probe's 1888 cases took 104 s on four cores, most of its ngspice runs reused from an earlier run of the same decks.

The two-part model and the charge record miss because a receiver's charge is not a function of its input voltage alone. In the x4 lvt inverter's own receiver runs at tt_025C_1v80 (the CI build of commit 37119cb), 16% to 22% of the charge of a falling input from 5 to 189 ps still flows after the input has reached the rail, while its output rises, and on a net the input approaches its rail along a slow tail, so a curve taken on a ramp puts that charge at the wrong time. The receiver's own stages carry the output's state and get it right. The charge record stays in the stored tables and the two-part model in the Liberty for the tools that read them.

The receiver model alone is held to its 1.0% of the bound by `tests/test_receiverstudy.py` (`python -m onloaddelay.receiverstudy share` at commit 0b88288): a resistor of 3 kohm or 600 ohm from an ideal ramp drives every verification net, in ngspice with the gates and in the calculator with its receiver models, so that no driver model enters the figure. The calculator steps there at a quarter of its error tolerance and the decks settle to 0.1% of the supply, so that neither time step is in it. At tt_025C_1v80, 400 cases of pin and sinks, the worst is 0.82 of that share: the sink slew of short_01 behind 600 ohm at 30 ps, rising, -1.00% (0.33 ps). The pin delay's worst is 0.33 and the pin slew's 0.73.

### SPEF

The reader takes SPEF as IEEE 1481 defines it and as OpenROAD's extractor OpenRCX writes it, tried on the flow's own gcd design (`tests/fixtures/gcd/`, 504 nets and 7544 coupling capacitors, every net read).

| read | how |
|---|---|
| the header | every line must be there; `*DESIGN_FLOW` must hold `PIN_CAP NONE`, because the calculator adds the pin capacitance itself; any divider and pin delimiter of `. / : \|`, any bus delimiter pair, with or without the space; units of s, F, ohm and H |
| `*NAME_MAP` | indices are replaced in every name; names keep their escapes |
| `*PORTS` | a port is a pin named by itself; an input port drives its net and an output port is a sink |
| `*CONN` | `*I` and `*P` entries with `*C`, `*L`, `*S` and `*D`, and `*N` entries. `*D` names a pin's cell, and `*L` gives a port sink's load |
| `*CAP` | a ground capacitor; a coupling capacitor is grounded at full value on each of its nodes that belongs to the net, as OpenSTA does with its default coupling factor of 1 |
| `*RES` | resistors, which must form a tree from the driver pin |
| `*D_NET` | the total must equal the sum of the net's capacitors within the rounding of the written values |

With `--net`, only that net is converted, and the other nets are passed over from their `*D_NET` to their `*END`. A resistor loop fails in one line that names the net and the node where the second path closes. No net of the gcd fixture has one. A pin direction of B, `*R_NET`, `*D_PNET`, `*DEFINE`, `*POWER_NETS`, `*GROUND_NETS`, inductors and min:typ:max triplets are refused by name.

### Effective capacitance

The Ceff columns follow the reference notes (Static Timing Analysis, sections USC's Approach, Eff_Cap Equation and USC's Iterative Solution). The driver is replaced by a saturated ramp of duration TR, starting t0 after the input's 50% point, behind a resistance Rd, all fitted to the arc's NLDM tables in the Liberty file at the input slew and a load C:

| parameter | fitted so that |
|---|---|
| Rd | Rd ln(0.8 / 0.2) is the slope of the table transition with load |
| TR | the ramp through Rd into C gives the table transition |
| t0 | the ramp through Rd into C gives the table delay |

The slope at a load index is the mean of its two neighbouring interval slopes, and it is blended linearly between indices, so Rd is continuous in C and the iteration does not alternate at an index (design review L3). A point where no TR of zero or more gives the table transition fails by name, because Rd C alone is slower than the table there.

One solver serves both loads. The pin response of a load behind Rd is a sum of exponentials, with the roots of D(s) + Rd s N(s) as poles, taken as the modes of the network with its pin grounded through Rd, so every residue is positive. The pi is the one-section case. For t > TR the response is taken from the end of the ramp, so exp(TR / tau) never overflows. The Ceff equation sets the response of a capacitor Ceff through the same source equal to the load's at a time t, and it is solved by a bracketed root search on [C1, C1 + C2], whose upper bound doubles up to four times the total, because a load matched late on the edge can exceed its total (design review O2).

The iteration starts from C1 + C2 Rd / (Rd + R) of the net's pi, with Rd fitted at the total load. Each pass refits the source at the last Ceff, takes t50 as the table delay there and solves the Ceff equation at t50 - t0. It ends when t50 moves by less than 0.01 ps. Where two passes move t50 in opposite directions, the passes bisect between their two loads, and more than 30 passes fail the row with its last two values.

`ceff_delay_ps` is the delay that Liberty-based timing gives on the net. It is held to a class bound of 10% or 4 ps rather than 5% or 2 ps, because a linear Thevenin source, fitted at the converged Ceff, missed the driver-pin delay by up to 7.0% even into the exact three-section ladder (architecture, section Driver stages, 32 probe cases). The delay and slew that the calculator reports come from the stage model. `ceff_slew_ps` is given for comparison only, because no single capacitor gives the slew on a shielded net.

### Driver-pin benches

The driver-pin benches of the sign-off configuration (`driver_pin_inv` and `driver_pin_buf`) run, at every corner, the transistor driver on the full tree of every verification net in ngspice with signoff's models and netlist, every receiver as its own cell from `cells/` with its output loaded by four times its pin capacitance (a nand2's other input held high), at 30 and 200 ps inputs, and `onloaddelay calc` on the same nets with that corner's Liberty. Each prints its worst driver-pin delay and slew error as a share of the 5% or 2 ps bound, the worst error of `ceff_delay_ps` as a share of 10% or 4 ps (`ceff_delay_share`), and the worst arrival and slew error over every sink of every net (`sink_arrival_share`, `sink_slew_share`), each against the same ngspice run with the receiver gates. The spec rows hold each at most 1 at every corner for both drivers. Each case's line also gives the pi's Ceff delay and both pass counts, and beside the gated figures the bench prints `s2p_sink_arrival_share` and `s2p_sink_slew_share`, the same sinks timed by S2P by branches alone under the pin's waveform, which gate nothing.

A third bench, `shielding_buf`, runs the buffer bench on long_04 alone (`--net long_04`) with its own row `ceff_shielding_share_buf`, so that signoff's faults check reruns one net at each corner for the k=1 fault instead of the whole bench (section Budget).

## What is checked today

`signoff run signoff/onloaddelay.toml` reads every library with OpenSTA and Yosys, simulates every arc again in ngspice on and between the grid points, compares pin capacitance, leakage and energy within a factor of 1.35, compares the anchors with the kit's shipped tables, and checks that the committed Liberty sample equals the CI build. The project's own tests compare one cell's pin capacitance, leakage and energy of each edge with ngspice runs of their own within 5%, for an inverter and a buffer, and map a design onto every library with Yosys.

For the nets, OpenSTA reads every written SPEF with each corner's Liberty and a netlist of the driver and its receivers, with no warning, and annotates the net's driver. The y1 to y4, pi and Elmore figures are checked by hand on a two-segment line and a three-node tree, y1 to y7 and the ladder against 50-digit references, and the Elmore delay against ngspice's 50% time at every node of 50 seeded trees. The reduction playback drives each verification net, its pi and its two- and three-section ladders with both CI drivers in ngspice, and holds the three-section ladder to a tenth of the 5% or 2 ps bound.

The Ceff solver is checked by hand at R = 0, against a numeric solution of the pi in both regimes of the ramp, against 40-digit references of the response at a tiny load, and on the alternating case of design review L3. After `make build`, the Thevenin source of every arc and edge of the CI sample at tt_025C_1v80 is played into a capacitor at every cell centre of its tables and must give back the table's delay and transition within 1% or 0.2 ps.

OpenSTA reads and times the Liberty and SPEF that onloaddelay writes today: `report_dcalc` on a verification net gives the table delay at its own Ceff, so an integrator can time the drivers with OpenSTA. The correlation study of those figures, the timed paths and SDF are not built yet. OpenSTA also links the gcd fixture's netlist on the kit's tt_025C_1v80 Liberty and reads its OpenRCX SPEF with no warning, and `tests/test_fixture.py` times four of its nets with `calc`, the largest (net197, 50.4 fF of wire and 16 receivers) among them, with the kit's Liberty as `--receiver-lib`. The kit's Liberty holds no receiver_capacitance, so every kit receiver there takes its pin capacitance with the flag `pin-capacitance receiver`, and the test requires the flag and the named model of each sink. On two of them it also runs the transistor netlist of sky130_fd_sc_hd__buf_8 on the full tree in ngspice, with the coupling grounded and each receiver a capacitor of its kit pin capacitance as the calculator takes them, at 30 and 200 ps inputs. The calculator's driver-pin delay and slew lay within 0.033 of the 5% or 2 ps bound on net197 and within 0.015 on net370 (`pytest -m spice tests/test_fixture.py` on the build of tt_025C_1v80 at commit bfb91b4).

The stepper's time step is checked on every verification net with both CI drivers and their receivers' stages, at 30 and 200 ps: halving the error tolerance, and stepping each input edge in a pass of its own, must each move no pin or sink delay or slew by more than a tenth of the 5% or 2 ps bound (`tests/test_network.py`). The compiled kernels are checked against numpy's dense solve of a tree, the moment recursion against 50-digit references, and the root finder of the Ceff iteration against scipy's brentq, which it follows step for step.

The receivers are checked three ways. The driver-pin benches put every receiver of a verification net into ngspice as its own transistor netlist. `tests/test_receiver.py` compares one input transition of each of the four receiver_capacitance tables of inv_lvt_4 with a second ngspice run of its own. `tests/test_receiverstudy.py` holds the calculator's receiver model alone to its 1.0% of the bound, and `tests/test_network.py` holds the reduction that keeps the sinks against the whole tree.

The Miller capacitance that each ccsn group carries is compared with a second ngspice measurement on the kit's clkinv_4: the input is ramped up and down with the output held at each of 19 voltages, and the difference of the two input currents cancels the DC current and leaves the Miller current. The written values lie within 10% of it, and the measured rise and fall lie 1.57 times apart, so a swap would fail.

## Measured figures

The kit anchors against the kit's shipped tables, from signoff's reference check (`signoff run signoff/onloaddelay.toml` on the CI build of commit 99c58df, median error of delays and transitions, plain netlists, bound 25%):

| corner | cells compared | median error |
|---|---|---|
| tt_025C_1v80 | buf_8, clkinv_4 | 14.4% |
| ss_n40C_1v60 | clkinv_4 | 16.2% |

At ss_n40C_1v60 sky130_fd_sc_hd__buf_8 alone lies 28.0% below the kit's tables at the median (the same check on a library that holds it), so it is left out of that corner's Liberty and listed on the pending list. Layout parasitics explain only part of this. The study in `reports/anchor_gap.md` runs the project's NLDM deck on the plain netlist and on the netlist that `signoff extract` writes from the kit's layout, at nine points of the kit's own index:

| corner | cell | plain | extracted |
|---|---|---|---|
| tt_025C_1v80 | buf_8 | -18.1% | -9.6% |
| tt_025C_1v80 | clkinv_4 | -11.3% | -4.5% |
| ss_n40C_1v60 | buf_8 | -30.4% | -23.5% |
| ss_n40C_1v60 | clkinv_4 | -18.1% | -11.2% |

Extraction closes about half of the gap at tt_025C_1v80 and a quarter to two fifths of it at ss_n40C_1v60, so most of the ss gap lies between the kit's ss tables and the combined ss models.

The cost of one grid point (both edges in one transient, the model load shared over the grid), from `make bench` at tt_025C_1v80 on one core of an 8-core Xeon at 2.0 GHz, at commit f9a1b6a. For nand2_hvt_4 the deck of input A is timed, and input B has a deck of its own. The last column is the same bench at commit b1a4caf, before the anchors' fingers were merged.

| cell | devices | points | NLDM deck | a point | unmerged kit netlist |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 4 (22 fingers) | 224 | 23.5 s | 0.105 s | 0.50 s |
| sky130_fd_sc_hd__clkinv_4 | 2 (10 fingers) | 224 | 9.0 s | 0.040 s | 0.13 s |
| onloaddelay__inv_lvt_4 | 2 | 224 | 10.8 s | 0.048 s | |
| onloaddelay__buf_hvt_16 | 4 | 224 | 20.2 s | 0.090 s | |
| onloaddelay__nand2_hvt_4 | 4 | 224 | 17.4 s | 0.078 s | |

The merged and the unmerged anchor netlists print the same delays and transitions to six digits at the four points of the test (100 and 250 ps, 50 and 120 fF). Over the whole 224-point grid at tt_025C_1v80 they differ by at most 0.26 ps, 1.8% of the 5% or 2 ps bound.

On all eight cores the characterisation of the five cells at eighteen corners took 266 s (`onloaddelay --build DIR build --cells sample --corners all` into an empty folder, commit f9a1b6a).

Every sink of the verification nets against the transistor driver and the receiver gates on the full tree, from the driver-pin benches (`sink_arrival_share`, `sink_slew_share`, the worst over 30 and 200 ps inputs and both edges, as a share of the 5% or 2 ps bound), run at every corner with signoff's settings by hand (`python -m onloaddelay.benches.driver_pin --cell CELL` with signoff's variables, on the CI build of all eighteen corners, code of commit 2e8ab7e). The last two columns are the same sinks by S2P by branches alone under the pin's waveform, which gate nothing.

| corner | inv_lvt_4 arrival | inv_lvt_4 slew | buf_hvt_16 arrival | buf_hvt_16 slew | S2P alone arrival, worst | S2P alone slew, worst |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 0.069 | 0.068 | 0.043 | 0.080 | 0.347 | 1.201 |
| tt_025C_1v80 | 0.078 | 0.075 | 0.067 | 0.076 | 0.342 | 1.249 |
| tt_125C_1v80 | 0.098 | 0.113 | 0.074 | 0.111 | 0.269 | 1.165 |
| tt_n40C_1v60 | 0.069 | 0.080 | 0.043 | 0.113 | 0.252 | 1.144 |
| tt_025C_1v60 | 0.104 | 0.076 | 0.123 | 0.068 | 0.302 | 1.030 |
| tt_125C_1v60 | 0.148 | 0.095 | 0.050 | 0.081 | 0.241 | 0.865 |
| ss_n40C_1v80 | 0.085 | 0.112 | 0.091 | 0.104 | 0.245 | 1.153 |
| ss_025C_1v80 | 0.122 | 0.105 | 0.116 | 0.073 | 0.269 | 1.022 |
| ss_125C_1v80 | 0.168 | 0.121 | 0.043 | 0.078 | 0.271 | 0.823 |
| ss_n40C_1v60 | 0.100 | 0.166 | 0.031 | 0.128 | 0.169 | 1.076 |
| ss_025C_1v60 | 0.172 | 0.108 | 0.086 | 0.108 | 0.239 | 0.944 |
| ss_125C_1v60 | 0.250 | 0.136 | 0.114 | 0.081 | 0.242 | 0.786 |
| ff_n40C_1v80 | 0.061 | 0.123 | 0.055 | 0.070 | 0.350 | 1.161 |
| ff_025C_1v80 | 0.061 | 0.133 | 0.085 | 0.099 | 0.298 | 1.237 |
| ff_125C_1v80 | 0.075 | 0.118 | 0.056 | 0.086 | 0.296 | 1.335 |
| ff_n40C_1v60 | 0.065 | 0.085 | 0.082 | 0.111 | 0.306 | 1.210 |
| ff_025C_1v60 | 0.072 | 0.129 | 0.060 | 0.104 | 0.290 | 1.251 |
| ff_125C_1v60 | 0.092 | 0.117 | 0.059 | 0.075 | 0.279 | 1.142 |

S2P by branches at every sink under an ideal ramp at the driver pin, from `python -m onloaddelay.benches.s2p_far_end` (commit c8a8e01): `s2p_far_end_share` 0.5353, worst at long_05 r2 at 40 ps (56.77 ps against 58.33 ps in ngspice, slew 147.16 ps against 147.20 ps), and `wire_model_share` 1.0705 at the same sink. The undershoot test of the notes' form (`pytest -m spice tests/test_wire.py`): long_04's far end at 40 ps dips to -0.077 of the swing, with no flag, and its wire delay is 470.97 ps against 481.05 ps.

The time of S2P by branches at every sink of each net (`s2p ms`, a capacitor at each sink, under a 66.7 ps ramp) and of a whole `calc` of both edges with its sink rows (`calc ms`), from the net table of `make bench` (`bench.net_table` at tt_025C_1v80 on two cores with nothing else running, commit c8a8e01):

| net | sinks | s2p ms | calc ms | speed-up over ngspice |
|---|---|---|---|---|
| long_01 | 1 | 3.03 | 43.3 | 18.7 |
| long_02 | 1 | 3.60 | 45.0 | 27.5 |
| long_03 | 1 | 4.89 | 57.5 | 27.6 |
| long_04 | 1 | 8.33 | 59.9 | 52.7 |
| long_05 | 5 | 13.21 | 103.6 | 20.5 |
| long_06 | 7 | 11.73 | 110.8 | 28.1 |
| long_07 | 4 | 11.17 | 93.3 | 26.4 |
| medium_01 | 2 | 3.73 | 41.1 | 16.4 |
| medium_02 | 5 | 8.87 | 70.6 | 14.1 |
| medium_03 | 8 | 21.79 | 51.3 | 20.7 |
| short_01 | 1 | 1.37 | 27.5 | 18.6 |
| short_02 | 2 | 1.86 | 21.3 | 29.1 |

The median speed-up is 23.6 and the worst 14.1, against targets of 20 and 10 (30.8 and 23.0 before the sink rows, commit 1529aa0). The same table run while CI or a signoff run shared the machine gave medians of 18.4 and 19.3, so judge the speed-up only on a quiet machine.

The reductions against the full tree, from `python -m onloaddelay.playback --corner tt_025C_1v80 --report reports/reduction_playback.md` at commit 2c05eec (96 cases: two drivers, twelve nets, 40 and 250 ps inputs, both edges). The three-section ladder uses at most 0.50 of its share, on inv_lvt_4 into the 4 mm met1 line.

| load | worst delay error | worst slew error | cases within 0.5% or 0.2 ps |
|---|---|---|---|
| pi | +20.99% | -20.98% | 64 delay, 57 slew |
| two sections | -4.08% | -3.77% | 92 delay, 90 slew |
| three sections | +0.25% | +0.07% | 96 delay, 96 slew |

Over the 11,080 nodes of the 50 seeded trees of `tests/test_elmore.py`, the Elmore delay exceeds ngspice's 50% time by at least 22% of itself (receiver r2 of the second long tree, 60.15 ps against 46.89 ps). From `taskset -c 5 make bench` at commit 1529aa0, the reduction of a verification net (moments to order 7 in the compiled kernel, pi, ladder and Elmore, averaged over five passes) takes 0.9 to 3.6 ms.

The driver pin against the transistor driver on the full tree with every receiver as its own transistor netlist, from the driver-pin benches of the signoff run of a two-core CI run (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit 54e867f, twelve nets, 30 and 200 ps inputs, both edges). Against the same table from the run of commit 37119cb, before the compiled stepper, no figure rose by more than 0.017. Each figure is the worst error as a share of the 5% or 2 ps bound, and the spec rows hold each at most 1.

| corner | inv_lvt_4 delay | inv_lvt_4 slew | buf_hvt_16 delay | buf_hvt_16 slew |
|---|---|---|---|---|
| tt_n40C_1v80 | 0.071 | 0.065 | 0.058 | 0.076 |
| tt_025C_1v80 | 0.079 | 0.079 | 0.069 | 0.071 |
| tt_125C_1v80 | 0.100 | 0.112 | 0.074 | 0.109 |
| tt_n40C_1v60 | 0.072 | 0.079 | 0.046 | 0.111 |
| tt_025C_1v60 | 0.106 | 0.073 | 0.123 | 0.068 |
| tt_125C_1v60 | 0.150 | 0.090 | 0.050 | 0.082 |
| ss_n40C_1v80 | 0.088 | 0.110 | 0.092 | 0.104 |
| ss_025C_1v80 | 0.124 | 0.104 | 0.116 | 0.073 |
| ss_125C_1v80 | 0.171 | 0.111 | 0.044 | 0.076 |
| ss_n40C_1v60 | 0.105 | 0.164 | 0.034 | 0.128 |
| ss_025C_1v60 | 0.175 | 0.109 | 0.086 | 0.104 |
| ss_125C_1v60 | 0.252 | 0.126 | 0.115 | 0.081 |
| ff_n40C_1v80 | 0.062 | 0.124 | 0.056 | 0.075 |
| ff_025C_1v80 | 0.064 | 0.143 | 0.086 | 0.098 |
| ff_125C_1v80 | 0.076 | 0.131 | 0.056 | 0.091 |
| ff_n40C_1v60 | 0.068 | 0.071 | 0.082 | 0.109 |
| ff_025C_1v60 | 0.074 | 0.128 | 0.061 | 0.098 |
| ff_125C_1v60 | 0.096 | 0.118 | 0.058 | 0.077 |

The worst case is inv_lvt_4 rising from a 30 ps input on short_01 at ss_125C_1v60, 61.91 ps against 61.14 ps (+1.3%). Before the receivers were modelled, the same calculator missed 10 of the 96 pin delays and 14 of the slews at tt_025C_1v80 alone against these gates (section Receivers).

The table delay at the ladder's Ceff against the same transistor driver and gates, from the same benches. Each figure is `ceff_delay_share`, the worst error as a share of 10% or 4 ps, with every sink at its first receiver capacitance.

| corner | inv_lvt_4 | buf_hvt_16 |
|---|---|---|
| tt_n40C_1v80 | 0.698 | 0.549 |
| tt_025C_1v80 | 0.698 | 0.595 |
| tt_125C_1v80 | 0.710 | 0.670 |
| tt_n40C_1v60 | 0.610 | 0.493 |
| tt_025C_1v60 | 0.648 | 0.549 |
| tt_125C_1v60 | 0.656 | 0.604 |
| ss_n40C_1v80 | 0.619 | 0.540 |
| ss_025C_1v80 | 0.680 | 0.564 |
| ss_125C_1v80 | 0.701 | 0.625 |
| ss_n40C_1v60 | 0.546 | 0.407 |
| ss_025C_1v60 | 0.599 | 0.516 |
| ss_125C_1v60 | 0.626 | 0.577 |
| ff_n40C_1v80 | 0.804 | 0.538 |
| ff_025C_1v80 | 0.775 | 0.594 |
| ff_125C_1v80 | 0.728 | 0.626 |
| ff_n40C_1v60 | 0.700 | 0.507 |
| ff_025C_1v60 | 0.670 | 0.546 |
| ff_125C_1v60 | 0.665 | 0.569 |

The worst case is inv_lvt_4 falling from a 200 ps input on long_05 at ff_n40C_1v80, a 2 mm comb of met1, 121.58 ps against 112.53 ps (+8.0%), where the receivers barely matter and the linear source's own error remains. With every sink at its pin capacitance the worst at tt_025C_1v80 alone was 1.48 (section Receivers). With the k=1 patch, the Ceff delay row of buf_hvt_16 reached 12.1 to 17.9 at the eighteen corners in the same run, so the fault is caught. The fault is now judged on the one-net row `ceff_shielding_share_buf`, which gives the same caught values, 12.09 to 17.87, because long_04 is the net that catches it in the full bench too, and at most 0.575 without the patch (CI run of commit 54e867f).

The Thevenin source into a capacitor, from `onloaddelay thevenin --report reports/thevenin_playback.md` at commit 5f830fa: 2340 points at the cell centres of every arc and edge of the five cells at tt_025C_1v80, every one with a ramp of zero or more, and the worst within 0.005 of its bound of 1% or 0.2 ps.

The same source, fitted at the ladder's Ceff of each verification net, into the full tree beside the transistor driver, from `onloaddelay thevenin --net --workers 4 --report reports/thevenin_net.md` at commit 3e29da0 (96 cases at tt_025C_1v80, 40 and 250 ps inputs). Its pin delay lies within 0.38 ps of the table delay at Ceff in every case, so the delay error of Liberty-based timing is that of the table delay. Its slew is the reason the calculator takes the slew from the stage model:

| driver | worst delay error | worst slew error |
|---|---|---|
| inv_lvt_4 | +6.69% (long_03, 250 ps, pin rise) | +101.0% (long_04, 40 ps, pin fall) |
| buf_hvt_16 | +5.44% (long_05, 40 ps, pin rise) | +44.3% (long_04, 40 ps, pin rise) |

The calculator against ngspice on the same net, from `taskset -c 5 make bench` at commit 1529aa0 on an otherwise idle machine: `onloaddelay calc` on one verification net (both edges, the best of five calls in one process after one call that reads the files) against one ngspice run of buf_hvt_16 on the full tree with every receiver as its own cell, the deck of the driver-pin benches (both edges, model load included), at tt_025C_1v80 with a 40 ps input.

| net | nodes | sinks | calc | ngspice | speed-up |
|---|---|---|---|---|---|
| long_01 | 101 | 1 | 25.6 ms | 0.63 s | 24.5 |
| long_02 | 201 | 1 | 22.1 ms | 0.80 s | 36.4 |
| long_03 | 301 | 1 | 18.6 ms | 1.17 s | 62.5 |
| long_04 | 401 | 1 | 20.2 ms | 2.18 s | 108.2 |
| long_05 | 209 | 5 | 36.8 ms | 1.80 s | 48.9 |
| long_06 | 371 | 7 | 99.5 ms | 2.66 s | 26.7 |
| long_07 | 348 | 4 | 33.2 ms | 2.37 s | 71.6 |
| medium_01 | 76 | 2 | 31.4 ms | 0.83 s | 26.3 |
| medium_02 | 86 | 5 | 53.5 ms | 1.23 s | 23.0 |
| medium_03 | 44 | 8 | 43.5 ms | 1.31 s | 30.0 |
| short_01 | 7 | 1 | 19.0 ms | 0.60 s | 31.5 |
| short_02 | 17 | 2 | 23.1 ms | 0.68 s | 29.4 |

The speed-up is 30.8 at the median and 23.0 at the worst (medium_02), against the targets of 20 and 10. In the same bench, a whole `onloaddelay calc` process on long_04 with inv_lvt_4 took 406 ms and a whole OpenSTA process that reads the same Liberty and SPEF and runs `report_dcalc` took 79 ms (medians of five on one core, the Liberty cache warm). While a two-core CI run took two other cores, the same bench gave 536 ms against 100 ms, and a median speed-up of 32.6 with the worst 21.2. Three later runs of the same process table at commit b961c8d, on the same machine with nothing else running, gave 512, 525 and 589 ms against 108, 127 and 105 ms for OpenSTA, so the whole process meets the 0.5 s target only at the machine's faster moments, and the pending list says so. Most of a whole calc process is Python and numpy starting up (0.28 s to import the calculator with numpy); the calculation itself takes 20 to 100 ms a net.

Before this release the calculator took 0.13 to 0.56 s a net, 0.2 to 1.3 times one ngspice run (commit f7d8f80), and the Python stepper of commit 06ca26b, with the receivers' stages, 0.13 to 0.82 s (buf_hvt_16 at tt_025C_1v80, 40 ps, one process on one core). Run against that commit's calculator on the same inputs, the compiled stepper, which steps both edges in one pass on the larger of their errors, moved the 864 driver-pin cases of the benches (2 drivers, 12 nets, 2 slews, both edges, 18 corners) by at most 0.054 of the 5% or 2 ps bound in delay (inv_lvt_4 on medium_03, 30 ps, a falling input at tt_025C_1v80, 175.51 ps against 175.04 ps) and 0.039 in slew, and the ladder's Ceff delay by at most 0.0002 of its 10% or 4 ps bound. At tolerances of a half, a quarter and a sixteenth, the same case gave 175.10, 175.16 and 175.21 ps.

## Budget

The CI machine may have two cores, and CI must end within 60 minutes. The table gives each step with its measured wall time on two cores, from `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit 54e867f with the specification beside it, alone on the machine. The planned steps are priced from measured parts.

| CI step | count | wall time, 2 cores | state |
|---|---|---|---|
| install, with the compiled kernels | | 69 s | measured |
| pytest | 1052 tests, with the reduction playback, the Elmore bound, the stage model, the receiver runs against a second deck, the Ceff solver, the SPEF reader on all 504 nets of the gcd fixture and OpenSTA on that fixture | 280 s | measured |
| NLDM, pin capacitance with the receiver runs, leakage, and the stage tables | 5 cells, 18 corners, 306 and 288 decks | 1498 s | measured |
| Yosys mapping, OpenSTA on the SPEF, the Thevenin playback, calc on the gcd fixture, the receiver share study, the reduction against the whole tree and the stepper's halving test | 18 libraries, 12 nets each | 139 s | measured |
| signoff run, with the driver-pin benches and their receiver gates, the one-net shielding bench, and the k=1 fault on that bench | 2 drivers x 18 corners x 12 nets x 2 slews, and long_04 alone at 18 corners; faults check 107 s | 850 s | measured |
| S2P far-end bench, the sink gate and the m2 fault | 24 ramp decks of passive trees; signoff ran the bench at each of the eighteen corners in the spec check and again in the faults check, so its rows now name tt_025C_1v80 alone | part of the signoff step below | built |
| LVF | 50 samples x 25 points of inv_lvt_4 and buf_hvt_16 at 0.054 s and 0.112 s a point, with 100 deck loads | 2 min | planned |
| sensitivity | 6 devices x 2 signs x 25 points at 0.083 s a point | 0.5 min | planned |
| rise-into-fall fault | the LVF row of one cell at tt_025C_1v80, 50 x 25 points at 0.054 s | 0.5 min | planned |
| per-point sigma | 50 Monte Carlo runs of long_04 with the transistor driver and its gates, 3.6 s each | 1.5 min | planned |
| path benches | 2 paths x 18 corners x 1 s | 0.5 min | planned |

At commit 35563b8, with the S2P far-end bench, the sink rows and the m2 fault, the same two-core run took 3442 s (57.4 minutes): install 77 s, pytest 295 s, characterise 1597 s, mapping 150 s and signoff 1323 s, of which the faults check took 348 s. Signoff grew by 514 s, most of it the far-end bench's 24 ngspice decks run at every corner, twice. With its rows at tt_025C_1v80 alone (commit fd05f11) the run took 3050 s (50.8 minutes): install 81 s, pytest 309 s, characterise 1602 s, mapping 171 s and signoff 887 s, of which the faults check took 193 s. The measured steps took 2837 s (47.3 minutes), against 3009 s to 3497 s for the same steps before this release's faster calculator and one-net fault row. The driver-pin benches now spend 0.9 s a corner in the calculator instead of 8.6 to 10 s, and signoff's faults check takes 107 s instead of 352 to 419 s, so the signoff step fell from 1171 to 1334 s to 850 s. With the planned steps (about 7 minutes) CI would take about 54 minutes. That is within the 60 minutes CI allows, but over the 45 minutes that leave the plan's 25% margin, so row B1 stays on the pending list. The characterisation step (1498 s) is now the largest, and the kit anchors, sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__clkinv_4, take 37% of its NLDM time (`make bench`, 33.5 s of 90.6 s a corner) although the kit's tables compare them at two corners only.

Each fault of the specification is judged on a row that runs only what the fault breaks. The k=1 fault (`no_shielding`) fails `ceff_shielding_share_buf`, the buffer's Ceff delay on long_04 alone, at 12.09 to 17.87 of its bound, while the full benches keep their rows. The m2 sign fault (`m2_sign`) fails `s2p_far_end_share`: under the patch the first sink of long_01 has no S2P value and the far-end bench fails by name. The rise-into-fall fault of LVF a row of one cell at tt_025C_1v80, the corner that LVF covers in CI.

## Layout

| path | contents |
|---|---|
| `onloaddelay/` | the package, with deck templates in `onloaddelay/decks/` |
| `cells/` | own netlists and Verilog models (generated), and the index grids |
| `lib/` | the committed Liberty sample, the CI build of tt_025C_1v80 |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with `tests/cases/` for inputs the project writes and `tests/fixtures/` for files from elsewhere (the OpenRCX extraction of the flow's gcd design) |
| `reports/` | the grid study, the anchor gap study, the reduction playback and the two Thevenin playbacks |
| `doc/` | the design review table |
