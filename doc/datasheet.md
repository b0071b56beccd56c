# crisp-chop datasheet

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation for the
sensor front end of a low-power microcontroller in SKY130. It holds the untrimmed input offset
under 30 uV at every corner and mismatch draw on about 18 uA (the offset and supply rows of
the sign-off run below, transistors). A two-stage Miller path sets the
bandwidth. A chopped gm stage and an integrator run beside it, take over below about 1 kHz and
divide the wideband path's offset and 1/f noise by their own gain. You give it a supply of
1.62 V to 1.98 V, a feedback network and two non-overlapping 20 kHz clocks.

## How it works

The input stage (a PMOS pair with a mirror load) and the chopped path both drive n1, the input
of the class-A output stage, and Cc closes the Miller loop around the output stage. In the
chopped path, chop_in swaps the inputs at 20 kHz, the folded-cascode gm stage amplifies them,
and chop_out swaps its output currents back, so the gm stage's own offset and 1/f noise leave
as a 20 kHz current while the signal stays at baseband. The integrator (Cint) collects that
current and drives n1 through Rz. The zero of Rz and Cint cancels the integrator's pole near
1 kHz, so the open-loop gain falls as one pole through the unity-gain frequency. The README's
block diagram shows the blocks and their nets.

## Connecting it

| pin | direction | description |
|---|---|---|
| inp, inn | input | amplifier inputs, common mode 0.3 V, driven through about 10 kohm |
| out | output | class-A output, centred at vdd/2, for 20 pF and a 1 Mohm feedback network |
| phi1, phi1_b | input | chopper phase 1 and its complement, 20 kHz, rail to rail |
| phi2, phi2_b | input | chopper phase 2 and its complement, non-overlapping with phase 1 |
| vdd, vss | supply | 1.62 V to 1.98 V |

There is no enable, trim or bias pin, and the bias starts itself. Close the loop with a
resistive network of about 1 Mohm in total, and return its bottom to a reference that centres
the output at vdd/2 for your input common mode. A lower total resistance loads the class-A
output, whose pull-up current source carries about 4.3 uA at tt (i2_max in the model bench's
parameters of the sign-off run, chop_core extracted). The benches use identical kit
res_high_po units, 990 kohm and 10 kohm in gain 100, 900 kohm and 100 kohm in gain 10, so that
the ratio holds over process and temperature.

| condition | value |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | -40 C to 85 C |
| input common mode | 0.3 V, as specified; see the input common-mode range below |
| load | 20 pF and the feedback network |

## Clocking it

Drive phi1 and phi2 at 20 kHz with a 100 ns gap in which neither is high, and drive phi1_b and
phi2_b as their complements. The benches use 10 ns edges through 1 kohm, which stands for the
host's clock buffers, and start in phase 1. Each phase must end before the other begins, or the
gm stage's outputs are shorted across the integrator for the overlap.

The chopped path averages its own offset away only while the clocks run. If the clocks stop,
the amplifier keeps working with the choppers held, but the gm stage's offset is no longer
modulated and reaches the input almost in full. Over ten mismatch seeds at tt that offset has a
sigma of 1.16 mV (doc/characterization.md), against about 1 uV while chopping. After the clocks
restart, the chop-period average settles as after a step, within about a millisecond.

## Figures at the three corners

Corners: tt is 1.8 V and 27 C. slow_cold is ss, 1.62 V, -40 C with high resistors and
capacitors. fast_hot is ff, 1.98 V, 85 C with low resistors and capacitors.

Every figure in the tables below comes from the sign-off run named in its first line
(`signoff run signoff/crisp_chop.toml`). In that run chop_core, the input chopper and the gm
stage, is simulated from its extracted layout, and every other block from its schematic with
junction areas and estimated wire loads. The View column therefore reads schematic for every
bench that holds chop_core. The model rows compare the real-number model with the transistors
at the same corner. The cmfb bench breaks a loop inside gm_stage, so it runs the schematic of
chop_in and gm_stage.

<!-- results table: written by crisp_chop/tables.py from build/signoff/crisp_chop/spec/values.csv; do not edit -->

Sign-off run of 2026-12-23, verdict PASS. Each corner column gives the worst value over that
corner's mismatch samples and bench settings, the one nearest the limit. In the View column,
schematic means that at least one of the bench's blocks ran from its schematic, and as
configured that each ran from its layout where it has one. Run `make tables` after `make
signoff` to bring the table up to date.

| Row | Limit | tt | slow_cold | fast_hot | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| supply_current | at most 26 | 17.8 | not required | not required | uA | schematic | met |
| offset | at most 30 | 2.23 | 2.75 | 1.97 | uV | schematic | met |
| ugf | at least 150 | 244 | 174 | 331 | kHz | schematic | met |
| phase_margin | at least 50 | 78.0 | 78.8 | 75.6 | deg | schematic | met |
| settling | at most 1000 | 578 | 645 | 496 | us | schematic | met |
| model_settling | at most 15 | 2.07 | 1.43 | 6.62 | % | schematic | met |
| gain_100 | at most 0.1 | 0.00560 | not required | not required | % | schematic | met |
| gain_10 | at most 0.1 | 0.000511 | 0.000767 | 0.000439 | % | schematic | met |
| integrator_pm | at least 60 | 65.4 | 69.5 | 61.8 | deg | schematic | met |
| cmfb_pm | at least 60 | 93.8 | 96.7 | 91.9 | deg | schematic | met |
| startup | at most 100 | 5.45 | 21.5 | 4.47 | us | schematic | met |
| ripple (stretch) | at most 2 | 3.38 | 2.05 | 5.74 | mV | schematic | stretch missed |
| noise (stretch) | at most 80 | 124 | 127 | 115 | nV/rtHz | schematic | stretch missed |

The model against the transistors, gain 10, 50 mV step (model bench of the same run; the model's parameters come from block runs at each corner with chop_core extracted):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model settling time (us) | 566 | 654 | 463 |
| transistors' settling time (us) | 578 | 645 | 496 |
| difference (%) | 2.07 | 1.43 | 6.62 |

The project's own rows, which hold the budgets between the blocks:

| Row | Limit | tt | slow_cold | fast_hot | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| gain_ratio | at least 2000 | 10513 | 11308 | 8901 | - | schematic | met |
| gm3_r3 | at least 1500 | 9213 | 9228 | 8381 | - | schematic | met |
| cp | at most 75 | 40.9 | 41.4 | 40.5 | fF | schematic | met |
| gain_ratio_low_supply | at least 2000 | 10193 | 11308 | 8244 | - | schematic | met |
| gm3_r3_low_supply | at least 1500 | 8884 | 9228 | 7667 | - | schematic | met |
| offset_ground | at most 30 | 1.81 | 0.0465 | not required | uV | schematic | met |
| fz | at least 700 | 978 | 894 | 1170 | Hz | schematic | met |
| rz_tempco | at least 300 | 496 | not required | not required | ppm/K | as configured | met |

<!-- end of results table -->

The offset and ripple rows judge ten mismatch seeds at each corner. The noise row is the chopped
path's .noise density at 20 kHz with the choppers static, referred to the input, with the
degeneration's 4kTR added by hand, and is an estimate. The 0 V input row leaves out fast_hot,
where the gm stage's pair runs out of headroom at 0 V input and the offset reads 9.6 mV.

## Integrator figures

These figures are printed by the project's own benches and no row of the specification judges
them. `make characterize` runs each at the three corners with `signoff sim` (chop_core
extracted) and writes doc/characterization.md, which gives every criterion and each run's CPU
time, and the table below.

<!-- characterization table: written by corners/characterize.py; do not edit -->

Transistors, chop_core extracted, from `make characterize` of 2026-12-23 (doc/characterization.md).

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

<!-- end of characterization table -->

The supply row judges tt alone, and the table gives the other corners. The swing and common-mode ranges
hold the choppers in phase 1 and ramp slowly in place of a DC sweep. The common-mode range ends
where the offset moves by 100 uV or the open-loop gain falls below 100 dB. At fast_hot both
limits still hold where the bench's ramp stops, 0.1 V below vdd, so that cell reads error and
the upper edge is at least 1.88 V. The pair's tail source is already out of saturation well
below these upper edges, so treat them as optimistic and keep the input near 0.3 V. The 1 kHz
rejection figures refer the output to the input by the nominal gain of 100.

## The model

model/crisp_chop.sv is a real-number SystemVerilog model of the amplifier in its non-inverting
connection, for your own system simulations. It holds the wideband path (gm1, Cc with its
nulling resistor, gm2 and the class-A limit, the load), the chopped path (input modulation,
gm3 with its own offset and its clip at the top loads' current, chop_out demodulation, the
integrator with Cint and Cmatch, the resistance 1 / (2 fchop Cp) that chop_out's swaps put
across the integrator's inputs, and Rz into n1), the wideband offset, the feedback network and
the source resistance. Every node is stepped by backward Euler at a fixed 100 ns, so that the
100 ns non-overlap gap is one whole step. Each step linearises the large-signal currents about
the last step and solves the wideband nodes together, so the loop carries no step of delay.
Input-referred white noise sources, sized from .noise and seeded, can be switched on.

The model bench (`make model CORNER=...`) derives every parameter from short block runs at the
corner in force, runs the model's gain-10 step and the transistors' own settling deck, and
prints both settling times. The parameters it used are in its run folder as
model_parameters.txt, and crisp_chop/model.py writes them as the model's parameter overrides.
tests/cases/test_model.py shows a short Icarus run (`iverilog -g2012`).

![One-second output spectrum from the model at tt](spectrum.png)

`make spectrum` (crisp_chop/spectrum.py) runs the model for one second in gain 100 at tt with a
100 uV tone at 31 Hz and its noise on, and writes the plot and doc/spectrum.md. At mismatch
sample 1 the model's 20 kHz ripple is 0.45 mV peak at the output, against 0.56 mV for the
transistors' offset bench at the same sample, and its noise floor from 100 Hz to 300 Hz is
133 nV/rtHz referred to the input, an estimate from .noise (doc/spectrum.md, 2026-12-23).

## Typical curves

![Open-loop gain and phase into 20 pF at tt](open_loop.png)

The open-loop gain falls at 40 dB per decade below the integrator's zero near 980 Hz and at
20 dB per decade above it, through the unity-gain frequency (transistors, chop_core extracted,
choppers held in phase 1).

![Gain-10 step at tt, transistors and model](settling.png)

The chop-period average settles with the pole-zero doublet's small, slow tail, which sets the
0.1 % settling time. The lower plot shows the average's error against the 0.1 % band for the
transistors (chop_core extracted) and the model.

![Largest noise contributions at tt](noise.png)

The noise estimate at 20 kHz with the choppers frozen, split by device and referred to the
input. The fold sinks of the gm stage dominate. doc/noise_and_ripple.md gives the analysis.

These three plots are drawn by `make plots` (crisp_chop/plots.py) from the waveform and noise
files of the sign-off run named above.

![Input offset over 100 mismatch seeds at tt and slow_cold](offset_histogram.png)

Over 100 mismatch seeds the offset has a mean of 0.38 uV and a sigma of 0.85 uV at tt, and a
mean of 0.56 uV and a sigma of 1.13 uV at slow_cold. The worst seed reads 5.56 uV. The histogram
and doc/offset_sweep.md are written by `make sweep` (corners/sweep.py) from `signoff sim` runs
with chop_core extracted.

![chop_core layout](chop_core_layout.png)

The picture is drawn by `make layout-png` (layout/plot.py) from the GDS that
`layout/chop_core.tcl` writes.

## Current budget

| block | current (design) |
|---|---|
| bias | 1.4 uA |
| input_stage | 3 uA |
| output_stage | 5 uA |
| gm_stage with its top loads and common-mode feedback | 4.4 uA |
| integrator | 6 uA |

The supply row measures 17.8 uA at tt while chopping.

## Area

chop_core is drawn and measures 107 um by 95.6 um, 10,229 um2, from its own sign-off
(`signoff run signoff/chop_core.toml`). The other blocks are not drawn. The sum of their device
areas (W times L of every transistor, resistor and capacitor, without spacing or wiring) is
51,476 um2, of which the MIM capacitors Cc, Cint and Cmatch are 47,158 um2. That sum is an
estimate from the schematics by `python3 -m crisp_chop.area`, so expect the drawn amplifier to
be somewhat larger than 61,700 um2. Neither figure is a specification limit.

## Known limitations

benches/CAVEATS.md lists the limits of the simulator, the kit's models and the model that these
figures rest on.

- The ripple and noise stretch rows are not met. The ripple comes from the gm stage's own
  offset, which the integrator turns into a triangle at the chopping frequency. Meeting either
  row would need a larger gm stage or a ripple-reduction loop (doc/noise_and_ripple.md).
- The gm stage's output current clips at its top loads' current, 0.23 uA at tt (i3_max in the
  model bench's parameters of the sign-off run, chop_core extracted), which is a differential
  input of about 40 mV, so a large step slews the integrator for a moment. The
  model carries this clip.
- ngspice drops res_xhigh_po's temperature coefficient, so the gm stage's degeneration does not
  drift in simulation as it will in silicon.
- With the choppers swapping Cp, the chopped path's low-frequency gain over the wideband path
  is about 3,000 in the model (predicted_gain_ratio of the model bench in the sign-off run, from
  extracted block figures), against about 10,500 with the choppers frozen (the gain_ratio row,
  transistors), because 1 / (2 fchop Cp) then limits R3.
