# Anchor gap to the kit's tables

The two kit anchors, sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__clkinv_4, are characterised from the kit's plain SPICE netlist, which carries no layout parasitics, and every anchor table lies below the kit's shipped tables. This study asks how much of that gap the layout parasitics explain. It runs the project's own NLDM deck on the plain netlist and on the netlist that `signoff extract` writes from the kit's layout, at points of the kit's own index, and gives the error of each against the kit's tables in percent. A negative error is below the kit's value.

## How it was run

You can repeat the study from the project's root. The commands ran on commit 4f03fb6.

    signoff extract signoff/onloaddelay.toml sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkinv_4 --to build/extracted --out build/signoff/extract
    python -m onloaddelay.anchors --corners tt_025C_1v80,ss_n40C_1v60 --report reports/anchor_gap.md

The first command writes the netlist that signoff's help describes under Drawn layouts. It is flat, keeps the schematic's port order and adds each device's drain and source areas and perimeters and the wiring capacitance between nets. The second prints every point's error and writes this report. The plain netlist is `onloaddelay.characterise.netlist`, as in the build. Both run the A to output arc through the same NLDM deck, with the thresholds of the tt_025C_1v80 header, one ngspice thread a run, and the runs are kept under `build/runs/anchors`.

The kit's values are read at run time from the sky130_fd_sc_hd Liberty library of each corner, in its own time and capacitance units. The points sit on the kit's own index, at index_1 positions 1, 3, 5 and index_2 positions 3, 4, 5 counted from 1, so no kit value is interpolated.

| cell | corner | input transitions | loads |
|---|---|---|---|
| buf_8 | tt_025C_1v80 | 10.0, 79.4, 630.0 ps | 10.77, 50.00, 232.08 fF |
| clkinv_4 | tt_025C_1v80 | 10.0, 53.1, 282.3 ps | 5.81, 19.78, 67.41 fF |
| buf_8 | ss_n40C_1v60 | 10.0, 79.4, 630.0 ps | 10.77, 50.00, 232.08 fF |
| clkinv_4 | ss_n40C_1v60 | 10.0, 79.4, 630.0 ps | 6.82, 25.21, 93.13 fF |

## tt_025C_1v80

Median error against the kit's tables over the 9 points of each quantity, and over all 36 for all four. The gap closed is the share of the plain netlist's error that the extracted netlist removes.

| cell | quantity | plain | extracted | gap closed |
|---|---|---|---|---|
| buf_8 | cell_rise | -17.0% | -10.0% | 41% |
| buf_8 | cell_fall | -16.1% | -5.6% | 66% |
| buf_8 | rise_transition | -18.5% | -14.0% | 25% |
| buf_8 | fall_transition | -18.7% | -12.6% | 33% |
| buf_8 | all four | -18.1% | -9.6% | 47% |
| clkinv_4 | cell_rise | -10.7% | -4.1% | 62% |
| clkinv_4 | cell_fall | -12.1% | -4.5% | 63% |
| clkinv_4 | rise_transition | -12.2% | -4.7% | 61% |
| clkinv_4 | fall_transition | -11.5% | -5.5% | 53% |
| clkinv_4 | all four | -11.3% | -4.5% | 60% |

## ss_n40C_1v60

Median error against the kit's tables over the 9 points of each quantity, and over all 36 for all four. The gap closed is the share of the plain netlist's error that the extracted netlist removes.

| cell | quantity | plain | extracted | gap closed |
|---|---|---|---|---|
| buf_8 | cell_rise | -29.2% | -23.8% | 18% |
| buf_8 | cell_fall | -31.7% | -20.7% | 35% |
| buf_8 | rise_transition | -30.6% | -25.6% | 16% |
| buf_8 | fall_transition | -30.8% | -22.6% | 27% |
| buf_8 | all four | -30.4% | -23.5% | 23% |
| clkinv_4 | cell_rise | -18.1% | -12.5% | 31% |
| clkinv_4 | cell_fall | -15.7% | -11.0% | 30% |
| clkinv_4 | rise_transition | -21.4% | -17.8% | 17% |
| clkinv_4 | fall_transition | -13.7% | -7.4% | 46% |
| clkinv_4 | all four | -18.1% | -11.2% | 38% |

## Findings

At tt_025C_1v80 the extracted netlist closes 47% of buf_8's and 60% of clkinv_4's gap. Over all four quantities the median error moves buf_8's from 18.1% below the kit's tables to 9.6% below and clkinv_4's from 11.3% below the kit's tables to 4.5% below.

At ss_n40C_1v60 the extracted netlist closes 23% of buf_8's and 38% of clkinv_4's gap. Over all four quantities the median error moves buf_8's from 30.4% below the kit's tables to 23.5% below and clkinv_4's from 18.1% below the kit's tables to 11.2% below.

After extraction buf_8 still lies 9.6% below at tt_025C_1v80 and 23.5% below at ss_n40C_1v60.

After extraction clkinv_4 still lies 4.5% below at tt_025C_1v80 and 11.2% below at ss_n40C_1v60.

The widest gap left after extraction is buf_8's at ss_n40C_1v60, 23.5% below the kit's tables and 1.5 points inside the 25% bound for a plain netlist.

## What was not run

Only the delays and transitions of the A to output arc were compared. Energy, pin capacitance and leakage were not, nor any corner but those above, nor points off the chosen grid. The medians cover these points only, so they are not the figure of signoff's reference check, which takes the whole grid. That check was not run on a library built from the extracted netlists.
