# Characterization

Written by `python3 corners/characterize.py` from its `signoff sim corners/characterize.toml` runs on
2026-12-23. Netlist view: transistors, chop_core extracted, every other
block from its schematic. Do not edit by hand.

These figures are printed for the datasheet and no row of the specification judges them.
Every bench drives the inputs from 10 kohm at 0.3 V common mode, loads the output with
20 pF and the feedback network of kit resistors, and centres it at vdd/2.

The swing and common-mode benches hold the choppers in phase 1 and ramp their input slowly
in place of a DC sweep, whose points needed source stepping and at slow_cold fell back on
transient operating points. The common-mode range ends where the offset moves 100 uV or where
the open-loop gain falls below 100 dB, at which the gain-100 error reaches the specification's
0.1 %, whichever comes first. With nominal devices the offset hardly moves until the input
pairs' tails are starved. The ramp stops 0.1 V below vdd, so an upper edge beyond that is
reported as an error.

The rejection bench runs one chopped transient at gain 100. The DC figures compare 10-period
means taken 1 ms after each 50 mV step, and the 1 kHz figures lock in on the last whole cycle
of a 50 mV sine and refer the output to the input by the nominal gain of 100. The run's log
gives the drift of its DC windows, so a DC figure whose input-referred shift is no larger than
that drift is at the bench's resolution. The clocks keep their nominal level while the supply
moves. Power-up and overload recovery are timed to the point after which the chop-period
average of the output stays within 0.1 % of its final value.

| figure | condition | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| supply current (uA) | gain 100, chopping, mean over four whole chop periods | 17.81 | 12.48 | 24.01 |
| lowest output (V) | gain 10, incremental gain within 1 % of its mid-supply value, choppers held, slow ramps | 0.01224 | 0.01086 | 0.01941 |
| highest output (V) | as above | 1.753 | 1.578 | 1.924 |
| lowest input common mode (V) | gain 100, offset within 100 uV of its value at 0.3 V and open-loop gain above 100 dB, choppers held, slow ramps | -0.02027 | -0.1643 | 0.11 |
| highest input common mode (V) | as above | 1.68 | 1.284 | error |
| PSRR at DC (dB) | gain 100, chopping, 50 mV supply step | 135 | 118.7 | 128.5 |
| PSRR at 1 kHz (dB) | 50 mV supply sine, output over the nominal gain | 79.6 | 78.92 | 73 |
| CMRR at DC (dB) | 50 mV common-mode step | 119.8 | 120.8 | 116.1 |
| CMRR at 1 kHz (dB) | 50 mV common-mode sine, output over the nominal gain | 64.38 | 65.72 | 56.74 |
| power-up time (us) | gain 10, 10 us supply and clock ramp, to 0.1 % of the final output | 792.4 | 983.1 | 583 |
| recovery from the top rail (us) | gain 10, 200 us overload, to 0.1 % of the final output | 1016 | 954.3 | 1006 |
| recovery from the bottom rail (us) | as above | 1110 | 1178 | 969.6 |
| offset with the clocks stopped (uV) | gain 100, phase 1 held, nominal devices | -0.1607 | -0.1306 | -0.0713 |

## Offset with the clocks stopped over mismatch seeds

Over seeds 1 to 10 at tt, with the kit's device mismatch switched on, the offset
with the clocks stopped has a mean of 194.5 uV and a sigma of
1159 uV, and the largest reads 2231 uV. You can compare
it with the chopped offset in the datasheet to see what chopping removes.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset (uV) | 685.4 | -1666 | 2231 | 562 | 728.3 | -774 | -1388 | 671.2 | 528 | 367.6 |

## Simulation cost

CPU seconds of each run, one ngspice thread each.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply | 10 | 11 | 11 |
| swing | 10 | 10 | 11 |
| cmrange | 28 | 26 | 30 |
| rejection | 216 | 224 | 217 |
| powerup | 71 | 72 | 72 |
| overload | 131 | 131 | 131 |
| clockstop | 2 | 2 | 2 |
| clockstop, 10 seeds | 7 | | |

## Failed runs

- cmrange at fast_hot: error: cmrange: cm_high_v: the limits hold to the upper end of the sweep at 1.88 V
