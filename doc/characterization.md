# Characterization

Written by `python3 corners/characterize.py` from its `signoff sim corners/characterize.toml` runs on
2026-12-24. Netlist view: transistors, chop_core extracted, every other
block from its schematic. Do not edit by hand.

These figures are printed for the datasheet and no row of the specification judges them.
Every bench drives the inputs from 10 kohm at 0.3 V common mode, loads the output with
20 pF and the feedback network of kit resistors, and centres it at vdd/2.

The swing and common-mode benches hold the choppers in phase 1 and ramp their input slowly
in place of a DC sweep, whose points needed source stepping and at slow_cold fell back on
transient operating points. The common-mode range ends where the offset moves 100 uV or where
the open-loop gain falls below 100 dB, at which the gain-100 error reaches the specification's
0.1 %, whichever comes first. The ramps run from 0.2 V below vss to 0.2 V above vdd, and an
edge that lies beyond either end is reported as an error that names the end of the ramp.

The rejection bench runs one chopped transient at gain 100. The DC figures compare 10-period
means taken 1 ms after each 50 mV step, and the 1 kHz figures lock in on the last whole cycle
of a 50 mV sine and refer the output to the input by the nominal gain of 100. The run's log
gives the drift of its DC windows, so a DC figure whose input-referred shift is no larger than
that drift is at the bench's resolution. The clocks keep their nominal level while the supply
moves. Power-up and overload recovery are timed to the point after which the chop-period
average of the output stays within 0.1 % of its final value.

| figure | condition | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| supply current (uA) | gain 100, chopping, mean over four whole chop periods | 20.34 | 14.28 | 27.42 |
| lowest output (V) | gain 10, incremental gain within 1 % of its mid-supply value, choppers held, slow ramps | 0.01019 | 0.009364 | 0.01067 |
| highest output (V) | as above | 1.753 | 1.578 | 1.926 |
| lowest input common mode (V) | gain 100, offset within 100 uV of its value at 0.3 V and open-loop gain above 100 dB, choppers held, slow ramps | error | error | error |
| highest input common mode (V) | as above | error | error | error |
| PSRR at DC (dB) | gain 100, chopping, 50 mV supply step | 139.8 | 162.6 | 137.5 |
| PSRR at 1 kHz (dB) | 50 mV supply sine, output over the nominal gain | 78.01 | 75.21 | 79.56 |
| CMRR at DC (dB) | 50 mV common-mode step | 151.1 | 136.3 | 151.1 |
| CMRR at 1 kHz (dB) | 50 mV common-mode sine, output over the nominal gain | 73.42 | 70.24 | 76.52 |
| power-up time (us) | gain 10, 10 us supply and clock ramp, to 0.1 % of the final output | 772.2 | 937.9 | 569.7 |
| recovery from the top rail (us) | gain 10, 200 us overload, to 0.1 % of the final output | 788.5 | 644.5 | 796.9 |
| recovery from the bottom rail (us) | as above | 1026 | 1089 | 920.8 |
| offset with the clocks stopped (uV) | gain 100, phase 1 held, nominal devices | 1.541 | 1.024 | 1.96 |

## Offset with the clocks stopped over mismatch seeds

Over seeds 1 to 10 at tt, with the kit's device mismatch switched on, the offset
with the clocks stopped has a mean of 18.31 uV and a sigma of
722.8 uV, and the largest reads -1178 uV. You can compare
it with the chopped offset in the datasheet to see what chopping removes.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset (uV) | 436.2 | -1178 | -627.6 | 679.4 | 142.1 | -561.9 | -403.7 | 676.1 | -120.9 | 1141 |

## Simulation cost

CPU seconds of each run, one ngspice thread each.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply | 64 | 63 | 65 |
| swing | 17 | 16 | 18 |
| cmrange | 55 | 48 | 57 |
| rejection | 374 | 368 | 369 |
| powerup | 125 | 126 | 124 |
| overload | 229 | 235 | 229 |
| clockstop | 3 | 3 | 3 |
| clockstop, 10 seeds | 10 | | |

## Failed runs

- cmrange at tt: error: cmrange: cm_low_v: the limits hold to the lower end of the sweep at -0.2 V
- cmrange at slow_cold: error: cmrange: cm_low_v: the limits hold to the lower end of the sweep at -0.2 V
- cmrange at fast_hot: error: cmrange: cm_low_v: the limits hold to the lower end of the sweep at -0.2 V
- cmrange at tt: error: cmrange: cm_high_v: the limits hold to the upper end of the sweep at 2 V
- cmrange at slow_cold: error: cmrange: cm_high_v: the limits hold to the upper end of the sweep at 1.82 V
- cmrange at fast_hot: error: cmrange: cm_high_v: the limits hold to the upper end of the sweep at 2.18 V
