# Reduction playback

The calculator's Ceff columns time a driver into a three-section RC ladder instead of the whole net (onloaddelay architecture, section Reduced load), while its driver-pin delay and slew are stepped on a reduction that keeps the sinks, which `tests/test_network.py` holds against the whole tree. This study asks whether the ladder changes the driver pin's waveform: it drives each reduced load and the full tree with the same transistor driver in ngspice and compares the driver pin's delay and 20% to 80% slew. The pi of the notes and the two-section ladder are played back beside it and reported, not gated.

An error is the reduced load's value less the full tree's. Its share is the error over the reduction's part of the bound, 0.1 times the larger of 5% of the full tree's value and 2 ps (that is 0.5% or 0.2 ps), so a share above 1 misses.

## How it was run

You can repeat the study from the project's root. The command ran on commit f4b81ac. The working tree had no uncommitted changes.

    python -m onloaddelay.playback --corner tt_025C_1v80 --workers 6 --report reports/reduction_playback.md

It runs one deck for each driver and net, 24 in all, with one ngspice thread each, under `build/runs/playback`. Each deck holds the four loads, each behind its own copy of the driver and under one ideal input ramp, so they share one transient and its time steps, and it sweeps the input slews with `alter`. One transient holds a rising and a falling input edge, and each window is doubled, at most three times, until the driver pin and every receiver settle within 1% of the rail.

The drivers are onloaddelay__inv_lvt_4 and onloaddelay__buf_hvt_16, the nets are the 12 verification nets read from their committed SPEF, the corner is tt_025C_1v80 and the input slews are 40 and 250 ps. Each driver under test replaces the driver that the SPEF names, and the receivers stay. The receivers are capacitors of their pin capacitance in the committed Liberty sample, not the gates of the driver-pin benches, because the study isolates the ladder: the reduced loads cannot hold a receiver gate, so both sides take the same capacitors, and no receiver is driven. The reductions are computed from the loaded admittance, wire plus receiver pin capacitance, so the reduced loads hold the receivers' capacitance and have the pin as their only node, while the full tree carries each receiver's capacitance at its node.

The study took 2 s of wall time and 0 s of ngspice CPU time with 6 runs at a time on 6 cores, and 24 of the 24 runs were reused from an earlier study.

## Results

The worst error of each reduction over all cases, as a percentage of the full tree's value, and the cases within the reduction share:

| load | worst delay error | worst slew error | cases within the share, delay and slew |
|---|---|---|---|
| pi | +20.99% | -20.98% | 64 and 57 of 96 |
| two sections | -4.08% | -3.77% | 92 and 90 of 96 |
| three sections | +0.25% | +0.07% | 96 and 96 of 96 |

### onloaddelay__inv_lvt_4

The three nets with the greatest three-section share. Each entry is the worst quantity, its error and its share, over both slews and both edges.

| net | pi | two sections | three sections |
|---|---|---|---|
| long_04 | delay +12.50 ps, 41.99 | delay -2.43 ps, 8.16 | delay +0.15 ps, 0.50 |
| long_03 | slew -19.17 ps, 31.42 | delay -0.91 ps, 3.20 | delay +0.07 ps, 0.25 |
| long_07 | delay -5.14 ps, 9.44 | delay +0.39 ps, 0.71 | delay -0.01 ps, 0.02 |

### onloaddelay__buf_hvt_16

The three nets with the greatest three-section share. Each entry is the worst quantity, its error and its share, over both slews and both edges.

| net | pi | two sections | three sections |
|---|---|---|---|
| long_04 | slew -20.33 ps, 40.49 | slew -1.65 ps, 7.54 | slew +0.07 ps, 0.14 |
| long_03 | slew -16.49 ps, 35.14 | slew -0.52 ps, 2.42 | slew +0.03 ps, 0.06 |
| long_07 | slew -3.54 ps, 12.15 | slew -0.35 ps, 1.18 | slew +0.01 ps, 0.05 |

### Every net

The worst share of each reduction over both slews, both edges, delay and slew.

| driver | net | pi | two sections | three sections |
|---|---|---|---|---|
| onloaddelay__inv_lvt_4 | long_01 | 1.00 | 0.01 | 0.00 |
| onloaddelay__inv_lvt_4 | long_02 | 6.89 | 0.30 | 0.02 |
| onloaddelay__inv_lvt_4 | long_03 | 31.42 | 3.20 | 0.25 |
| onloaddelay__inv_lvt_4 | long_04 | 41.99 | 8.16 | 0.50 |
| onloaddelay__inv_lvt_4 | long_05 | 8.67 | 0.10 | 0.01 |
| onloaddelay__inv_lvt_4 | long_06 | 11.66 | 0.58 | 0.02 |
| onloaddelay__inv_lvt_4 | long_07 | 9.44 | 0.71 | 0.02 |
| onloaddelay__inv_lvt_4 | medium_01 | 0.13 | 0.00 | 0.00 |
| onloaddelay__inv_lvt_4 | medium_02 | 0.52 | 0.00 | 0.00 |
| onloaddelay__inv_lvt_4 | medium_03 | 0.00 | 0.00 | 0.00 |
| onloaddelay__inv_lvt_4 | short_01 | 0.00 | 0.00 | 0.00 |
| onloaddelay__inv_lvt_4 | short_02 | 0.00 | 0.00 | 0.00 |
| onloaddelay__buf_hvt_16 | long_01 | 1.56 | 0.01 | 0.00 |
| onloaddelay__buf_hvt_16 | long_02 | 11.57 | 0.20 | 0.01 |
| onloaddelay__buf_hvt_16 | long_03 | 35.14 | 2.42 | 0.06 |
| onloaddelay__buf_hvt_16 | long_04 | 40.49 | 7.54 | 0.14 |
| onloaddelay__buf_hvt_16 | long_05 | 11.18 | 0.08 | 0.00 |
| onloaddelay__buf_hvt_16 | long_06 | 18.28 | 0.53 | 0.03 |
| onloaddelay__buf_hvt_16 | long_07 | 12.15 | 1.18 | 0.05 |
| onloaddelay__buf_hvt_16 | medium_01 | 0.30 | 0.00 | 0.00 |
| onloaddelay__buf_hvt_16 | medium_02 | 0.52 | 0.00 | 0.00 |
| onloaddelay__buf_hvt_16 | medium_03 | 0.00 | 0.00 | 0.00 |
| onloaddelay__buf_hvt_16 | short_01 | 0.00 | 0.00 | 0.00 |
| onloaddelay__buf_hvt_16 | short_02 | 0.00 | 0.00 | 0.00 |

## Three-section misses

Every net meets the three-section share: the worst case is 0.50 of it, and none of the 96 cases misses.

## What was not run

Only the driver pin was compared. The deck also measures every receiver of the full tree, but the reduced loads have no receiver nodes, so sinks are not part of this study. Only the corner of this run was simulated, with receivers as capacitors rather than transistors, and the driver stage model and the Thevenin source were not involved: both sides of each comparison are the transistor driver.
