# crisp-chop datasheet

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation for the
sensor front end of a low-power microcontroller in SKY130. It holds the untrimmed input offset
under 30 uV at every corner and mismatch draw on about 20 uA (the offset and supply rows of
the sign-off run below, transistors), with its input common mode anywhere from 0 V to vdd. A
two-stage Miller path sets the bandwidth. A chopped gm stage and an integrator run beside it, take over below about 1 kHz and
divide the wideband path's offset and 1/f noise by their own gain. You give it a supply of
1.62 V to 1.98 V, a feedback network and two non-overlapping 20 kHz clocks.

## How it works

The input stage and the chopped path both drive n1, the input of the class-A output stage, and
Cc closes the Miller loop around the output stage. In the chopped path, chop_in swaps the inputs
at 20 kHz, the folded-cascode gm stage amplifies them, and chop_out swaps its output currents
back, so the gm stage's own offset and 1/f noise leave
as a 20 kHz current while the signal stays at baseband. The integrator (Cint) collects that
current and drives n1 through Rz. The zero of Rz and Cint cancels the integrator's pole near
1 kHz, so the open-loop gain falls as one pole through the unity-gain frequency. The README's
block diagram shows the blocks and their nets.

Both gain stages take complementary pairs, so every figure holds from 0 V to vdd at the input.
A PMOS pair works from 0 V up. As the common mode rises, the pair's tail node climbs towards
vdd, and a current switch, a PMOS device whose gate sits on the bias line vsw, takes the tail
current over and hands it to an lvt NMOS pair through an NMOS mirror. The hand-over is centred
where the tail node sits about 0.25 V below vdd, about 0.8 V below vdd at the input, at every
corner. The same switched current sets tracking top sources for the NMOS pair's drains, so
they carry current only while that pair conducts. In the input stage the two pairs fold into a
cascoded summing stage whose mirror drives n1; in the gm stage the NMOS pair has its own
res_xhigh_po degeneration and folds into the top loads. chop_in uses low-Vt transmission gates
that conduct at every common mode.

## Connecting it

| pin | direction | description |
|---|---|---|
| inp, inn | input | amplifier inputs, common mode 0 V to vdd, driven through about 10 kohm |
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
| input common mode | 0 V to vdd; the specification's figures are at 0.3 V |
| load | 20 pF and the feedback network |

## Clocking it

Drive phi1 and phi2 at 20 kHz with a 100 ns gap in which neither is high, and drive phi1_b and
phi2_b as their complements. The benches use 10 ns edges through 1 kohm, which stands for the
host's clock buffers, and start in phase 1. Each phase must end before the other begins, or the
gm stage's outputs are shorted across the integrator for the overlap.

Keep the spacing between phi1's and phi2's falling edges within 25 ns of half a period. chop_out
opens on those edges, so a spacing error d leaves the gm stage's own offset Vos3 as a DC term of
about 2 Vos3 d / T at the input. With phase 1's falling edge and phase 2's rising edge 25 ns
late, the offset stays within 2.6 uV over ten mismatch seeds at tt (row offset_skew of the
sign-off run, transistors, chop_core extracted). With phase 1's falling edge 25 ns early and the
input at vdd, the worst of 100 seeds at slow_cold reads 8.9 uV against 4.6 uV with perfect
clocks (`make sweep`, below). On the design before the rail-to-rail input,
250 ns moved one tt seed by about 20 uV (offset bench with the edges moved, chop_core
extracted). A ripple-reduction loop, not yet built, would widen this tolerance.

The chopped path averages its own offset away only while the clocks run. If the clocks stop,
the amplifier keeps working with the choppers held, but the gm stage's offset is no longer
modulated and reaches the input almost in full. Over ten mismatch seeds at tt that offset has a
sigma of 0.72 mV (`make characterize` of 2026-12-24, doc/characterization.md), against
about 1 uV while chopping. After the clocks restart, the chop-period average settles as after a
step, within about a millisecond.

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
The settling rows (settling, settling_ground and settling_top) and gain_10 are for a 50 mV
rising step, with the output moving from vdd/2 - 0.25 V to vdd/2 + 0.25 V. A falling step
settles more slowly, and the model table gives the transistors' falling step at 0.3 V beside
the rising one.

<!-- results table: written by crisp_chop/tables.py from build/signoff/crisp_chop/spec/values.csv; do not edit -->

Sign-off run of 2026-12-24, verdict PASS. Each corner column gives the worst value over that
corner's mismatch samples and bench settings, the one nearest the limit. In the View column,
schematic means that at least one of the bench's blocks ran from its schematic, and as
configured that each ran from its layout where it has one. Run `make tables` after `make
signoff` to bring the table up to date.

| Row | Limit | tt | slow_cold | fast_hot | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| supply_current | at most 26 | 20.3 | not required | not required | uA | schematic | met |
| offset | at most 30 | 2.48 | 3.82 | 1.91 | uV | schematic | met |
| ugf | at least 150 | 272 | 194 | 368 | kHz | schematic | met |
| phase_margin | at least 50 | 78.1 | 78.6 | 75.6 | deg | schematic | met |
| settling | at most 1000 | 568 | 627 | 481 | us | schematic | met |
| model_settling | at most 15 | 2.10 | 1.46 | 4.22 | % | schematic | met |
| gain_100 | at most 0.1 | 0.00954 | not required | not required | % | schematic | met |
| gain_10 | at most 0.1 | 0.000413 | 0.000143 | 0.000420 | % | schematic | met |
| integrator_pm | at least 60 | 65.4 | 69.6 | 61.8 | deg | schematic | met |
| cmfb_pm | at least 60 | 93.9 | 96.8 | 92.1 | deg | schematic | met |
| startup | at most 100 | 6.55 | 21.7 | 4.56 | us | schematic | met |
| ripple (stretch) | at most 2 | 1.98 | 1.26 | 3.34 | mV | schematic | stretch missed |
| noise (stretch) | at most 80 | 129 | 130 | 121 | nV/rtHz | schematic | stretch missed |

The model against the transistors in gain 10, for a 50 mV rising step (the output from vdd/2 -
0.25 V to vdd/2 + 0.25 V, row model_settling) and a 50 mV falling step (from vdd/2 + 0.25 V to
vdd/2 - 0.25 V, row model_settling_falling). Both come from the model bench of the same run,
whose model parameters come from block runs at each corner with chop_core extracted:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| rising step, model settling time (us) | 556 | 637 | 461 |
| rising step, transistors' settling time (us) | 568 | 627 | 481 |
| rising step, difference (%) | 2.10 | 1.46 | 4.22 |
| falling step, model settling time (us) | 649 | 747 | 534 |
| falling step, transistors' settling time (us) | 674 | 784 | 550 |
| falling step, difference (%) | 3.67 | 4.63 | 2.89 |

The project's own rows, which hold the budgets between the blocks:

| Row | Limit | tt | slow_cold | fast_hot | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| gain_ratio | at least 2000 | 7388 | 7910 | 6358 | - | schematic | met |
| gm3_r3 | at least 1500 | 6828 | 6853 | 6219 | - | schematic | met |
| cp | at most 75 | 44.7 | 45.3 | 44.2 | fF | schematic | met |
| gain_ratio_low_supply | at least 2000 | 7094 | 7910 | 5800 | - | schematic | met |
| gm3_r3_low_supply | at least 1500 | 6531 | 6853 | 5649 | - | schematic | met |
| offset_ground | at most 30 | 0.427 | 0.440 | 0.526 | uV | schematic | met |
| offset_top | at most 30 | 0.449 | 0.412 | 0.684 | uV | schematic | met |
| offset_ground_seeds | at most 30 | not required | not required | 2.13 | uV | schematic | met |
| offset_top_seeds | at most 30 | not required | 3.16 | 3.43 | uV | schematic | met |
| ripple_top_seeds (stretch) | at most 2 | not required | 1.79 | 4.56 | mV | schematic | stretch missed |
| ugf_ground | at least 150 | 272 | 195 | 365 | kHz | schematic | met |
| ugf_handover | at least 150 | 284 | 198 | 378 | kHz | schematic | met |
| ugf_top | at least 150 | 283 | 200 | 369 | kHz | schematic | met |
| phase_margin_ground | at least 50 | 75.5 | 75.3 | 73.4 | deg | schematic | met |
| phase_margin_handover | at least 50 | 82.1 | 82.3 | 80.1 | deg | schematic | met |
| phase_margin_top | at least 50 | 86.4 | 86.8 | 84.8 | deg | schematic | met |
| ugf_top_seeds | at least 150 | not required | 177 | not required | kHz | schematic | met |
| phase_margin_top_seeds | at least 50 | not required | 84.8 | not required | deg | schematic | met |
| gm3_r3_common_mode | at least 1500 | 6675 | 6845 | 4309 | - | schematic | met |
| gain_ratio_common_mode | at least 2000 | 7098 | 7708 | 4360 | - | schematic | met |
| fz_common_mode | 700 to 3000 | 980 | 905 | 1139 | Hz | schematic | met |
| supply_common_mode | at most 26 | 25.1 | not required | not required | uA | schematic | met |
| gain_ratio_common_mode_low_supply | at least 2000 | 6770 | 7708 | 2815 | - | schematic | met |
| gm3_r3_common_mode_low_supply | at least 1500 | 6347 | 6845 | 2757 | - | schematic | met |
| ripple_ground | at most 0.1 | 0.00473 | 0.00465 | 0.00669 | mV | schematic | met |
| ripple_top | at most 0.1 | 0.00504 | 0.00511 | 0.00426 | mV | schematic | met |
| settling_ground | at most 1000 | 558 | 615 | 472 | us | schematic | met |
| settling_top | at most 1000 | 546 | 645 | 475 | us | schematic | met |
| buffer_phase_margin | at least 50 | not required | not required | 74.2 | deg | schematic | met |
| chop_in_ron | at most 50 | 8.35 | 28.1 | 5.39 | kohm | as configured | met |
| offset_skew | at most 30 | 2.62 | not required | not required | uV | schematic | met |
| fz | at least 700 | 979 | 906 | 1155 | Hz | schematic | met |
| model_settling_falling | at most 15 | 3.67 | 4.63 | 2.89 | % | schematic | met |
| rz_tempco | at least 300 | 496 | not required | not required | ppm/K | as configured | met |

<!-- end of results table -->

The offset and ripple rows judge ten mismatch seeds at each corner. The noise row is the chopped
path's .noise density at 20 kHz with the choppers static, referred to the input, with the
degeneration's 4kTR added by hand, and is an estimate. The rows from offset_ground on hold the
rail-to-rail input at 0 V, at the hand-over 0.8 V below vdd and at vdd, with ten seeds at
fast_hot for 0 V and at slow_cold and fast_hot for vdd. chop_in_ron runs the schematic of chop_in
alone.

## Supply current over the input common mode

Above the hand-over the tracking diodes and sources of both stages draw current of their own, so
the supply rises with the input toward vdd. The tracking sources carry the NMOS pairs' share and
a small margin, so the supply stays under 26 uA at tt over the whole input range, which the row
supply_common_mode checks:

| input common mode | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 V | 20.4 uA | 14.3 uA | 27.5 uA |
| 0.3 V | 20.3 uA | 14.3 uA | 27.4 uA |
| hand-over, 0.8 V below vdd | 22.5 uA | 16.7 uA | 29.4 uA |
| vdd | 25.1 uA | 17.3 uA | 34.1 uA |

Transistors, chop_core extracted, from the supply bench (gain 100, chopping, mean over four whole
chop periods), run with `signoff sim signoff/crisp_chop.toml supply --corner CORNER --at
common=0,0.3 --at below_vdd=-1,0.8,0 --samples 0` on 2026-12-24. The specification gives the
supply at tt only, so the slow_cold and fast_hot columns carry no limit.

## Output ripple

The ripple at the chopping frequency comes from the gm stage's own offset, which chop_out turns
into a square current and the integrator into a triangle at the output. On nominal devices it is
a few microvolts, and the mismatch seeds set it:

| input common mode | devices | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 0 V | nominal | 0.005 mV | 0.005 mV | 0.007 mV |
| 0.3 V | ten seeds, mean | 1.01 mV | 0.66 mV | 1.60 mV |
| 0.3 V | ten seeds, worst | 1.98 mV | 1.26 mV | 3.34 mV |
| vdd | nominal | 0.005 mV | 0.005 mV | 0.004 mV |
| vdd | ten seeds, mean | not run | 0.95 mV | 2.23 mV |
| vdd | ten seeds, worst | not run | 1.79 mV | 4.56 mV |

Gain 100, peak to peak over the last four chop periods of the offset bench, transistors with
chop_core extracted, from the sign-off run of 2026-12-24 (rows ripple_ground, ripple, ripple_top
and ripple_top_seeds). The stretch rows' 2 mV is missed on some seeds at 0.3 V at fast_hot and at
vdd at fast_hot. Over 100 seeds the worst reads 5.6 mV (`make sweep`, below).

## Input common-mode range and bias current

The input common-mode range, measured while chopping in gain 100 with every 0.1 V of input from
0 V and at the corner's own vdd, is the whole supply at every corner:

| corner | range | worst offset in range | lowest UGF over the range |
|---|---|---|---|
| tt | 0 V to 1.80 V | 0.45 uV | 270 kHz |
| slow_cold | 0 V to 1.62 V | 0.44 uV | 189 kHz |
| fast_hot | 0 V to 1.98 V | 0.68 uV | 365 kHz |

![Offset and UGF against the input common mode](common_mode.png)

Transistors on nominal devices, chop_core extracted, from `make common-mode`
(corners/common_mode.py, run of 2026-12-24 that ended at 08:38 UTC), which writes
doc/common_mode.md with every point. The offset comes from the offset bench while chopping, and UGF from the loop bench with the choppers
held in phase 1. The offset rows of the sign-off run hold it over mismatch seeds at 0 V and at
vdd.

The input bias current, the mean current into inp over whole chop periods, rises linearly with
the common mode, from -7.1 pA at 0 V through -4.7 pA at 0.3 V to +7.3 pA at vdd at tt (-6.4 pA
to +6.5 pA at slow_cold, -8.2 pA to +11.6 pA at fast_hot, same runs). Through a 10 kohm source it
moves the input by under 0.12 uV.

## Integrator figures

These figures are printed by the project's own benches and no row of the specification judges
them. `make characterize` runs each at the three corners with `signoff sim` (chop_core
extracted) and writes doc/characterization.md, which gives every criterion and each run's CPU
time, and the table below.

<!-- characterization table: written by corners/characterize.py; do not edit -->

Transistors, chop_core extracted, from `make characterize` of 2026-12-24 (doc/characterization.md).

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

<!-- end of characterization table -->

The supply row judges tt alone, and the table gives the other corners. The swing and
common-mode benches hold the choppers in phase 1 and ramp slowly in place of a DC sweep. Their
common-mode edges are where the wideband path's offset moves by 100 uV or its open-loop gain
falls below 100 dB with the choppers held, which is a check of the wideband path and not the
chopping amplifier's range. The ramps run from 0.2 V below vss to 0.2 V above vdd, and at every
corner both limits held over the whole ramp, so the two common-mode cells read error: the edges
lie beyond the ramp's ends. The range while chopping is given below. The 1 kHz rejection
figures refer the output to the input by the nominal gain of 100.

## The model

model/crisp_chop.sv is a real-number SystemVerilog model of the amplifier in its non-inverting
connection, for your own system simulations. It holds the wideband path (gm1 with its clip at
the input stage's own sink and source currents, Cc with its nulling resistor, gm2 and the
class-A limit, the load), the chopped path (input modulation, gm3 with its own offset and its
clip at the top loads' current, chop_out demodulation, the integrator with Cint and Cmatch, the
resistance 1 / (2 fchop Cp) that chop_out's swaps put across the integrator's inputs, and Rz
into n1), the wideband offset, the feedback network and the source resistance. Every node is
stepped by backward Euler at a fixed 100 ns, so that the 100 ns non-overlap gap is one whole
step. Each step linearises the large-signal currents about the last step and solves the wideband
nodes together, so the loop carries no step of delay. Input-referred white noise sources, sized
from .noise and seeded, can be switched on.

The model bench (`make model CORNER=...`) derives every parameter from short block runs at the
corner in force, runs the model's gain-10 step and the transistors' own settling deck, and
prints both settling times, once for a 50 mV rising step and once for a falling one (`--at
input_step=-0.05`). The parameters it used are in its run folder as model_parameters.txt, and
crisp_chop/model.py writes them as the model's parameter overrides. tests/cases/test_model.py
shows a short Icarus run (`iverilog -g2012`).

![One-second output spectrum from the model at tt](spectrum.png)

`make spectrum` (crisp_chop/spectrum.py) runs the model for one second in gain 100 at tt with a
100 uV tone at 31 Hz and its noise on, and writes the plot and doc/spectrum.md. At mismatch
sample 1 the model's 20 kHz ripple is 0.78 mV peak at the output, against 0.40 mV for the
transistors' offset bench at the same sample. The model overstates it by about two, and the cause
was not traced. Its noise floor from 100 Hz to 300 Hz is 139 nV/rtHz referred to the input, an
estimate from .noise (doc/spectrum.md, 2026-12-24).

## Typical curves

![Open-loop gain and phase into 20 pF at tt](open_loop.png)

The open-loop gain falls at 40 dB per decade below the integrator's zero near 980 Hz and at
20 dB per decade above it, through the unity-gain frequency (transistors, chop_core extracted,
choppers held in phase 1).

![Gain-10 rising step at tt, transistors and model](settling.png)

The chop-period average settles with the pole-zero doublet's small, slow tail, which sets the
0.1 % settling time. The lower plot shows the average's error against the 0.1 % band for the
transistors (chop_core extracted) and the model.

![Largest noise contributions at tt](noise.png)

The noise estimate at 20 kHz with the choppers frozen, split by device and referred to the
input. The fold sinks of the gm stage dominate. doc/noise_and_ripple.md gives the analysis.

These three plots are drawn by `make plots` (crisp_chop/plots.py) from the waveform and noise
files of the sign-off run named above.

![Input offset over 100 mismatch seeds in five cases](offset_histogram.png)

Over 100 mismatch seeds (`make sweep`, the run that ended 2026-12-24 at 08:15 UTC, transistors
with chop_core extracted) the offset has these means and sigmas:

| case | mean (uV) | sigma (uV) | worst (uV) |
|---|---|---|---|
| tt, 0.3 V | 0.93 | 1.03 | 4.54 |
| slow_cold, 0.3 V | 1.29 | 1.40 | 5.67 |
| fast_hot, 0 V | 1.19 | 1.09 | 4.58 |
| slow_cold, vdd | 0.73 | 1.24 | 4.55 |
| slow_cold, vdd, phase 1's falling edge 25 ns early | 0.75 | 2.14 | 8.87 |

Every seed gave a figure. The early edge widens the spread through the gm stage's own offset
(see Clocking it). The histogram and doc/offset_sweep.md are written by `make sweep`
(corners/sweep.py) from `signoff sim` runs.

![chop_core layout](chop_core_layout.png)

The picture is drawn by `make layout-png` (layout/plot.py) from the GDS that
`layout/chop_core.tcl` writes.

## Current budget

| block | current (design) |
|---|---|
| bias, with the vsw reference | 2.0 uA |
| input_stage: tail, summing branches and cascode bias | 5 uA |
| output_stage | 5 uA |
| gm_stage with its top loads and common-mode feedback | 4.4 uA |
| integrator | 6 uA |

These are the design currents at 0.3 V input at tt. The supply row measures 20.3 uA there while
chopping. With the input at vdd each stage adds a tracking diode and two tracking sources, sized for
the NMOS pair's share of the tail and a small margin. Together they add 4.8 uA at tt (the supply
table above).

## Area

chop_core is drawn and measures 130.2 um by 146.8 um, 19,113 um2, from its own sign-off
(`signoff run signoff/chop_core.toml` in `make signoff`, 2026-12-24). The other blocks are not
drawn. The sum of their device areas (W times L of every transistor, resistor and capacitor,
without spacing or wiring) is 52,097 um2, of which the MIM capacitors Cc, Cint and Cmatch are
47,158 um2. That sum is an estimate from the schematics by `python3 -m crisp_chop.area`, so
expect the drawn amplifier to be somewhat larger than 71,200 um2. Neither figure is a
specification limit.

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
- The folded input stage can source into n1 only its summing branch current, 0.47 uA at tt, and
  sink its whole tail, 2.85 uA (i1_source and i1_sink in the model bench's parameters of the
  sign-off run, chop_core extracted), so a falling step slews the Miller loop longer than a
  rising one. The settling rows hold at 0 V, 0.3 V and vdd input at every corner for a rising
  step. The falling step at 0.3 V input settles in 674 us, 784 us and 550 us at tt, slow_cold
  and fast_hot (transistors, model bench of the same run), and it was not run at 0 V or vdd.
- The offset depends on the spacing of phi1's and phi2's falling edges through the gm stage's own
  offset (see Clocking it). The ripple-reduction loop that nulls that offset is not yet built.
- ngspice drops res_xhigh_po's temperature coefficient, so the gm stage's degeneration does not
  drift in simulation as it will in silicon.
- With the choppers swapping Cp, the chopped path's low-frequency gain over the wideband path
  is about 2,400 in the model (predicted_gain_ratio of the model bench in the sign-off run, from
  extracted block figures), against about 7,400 with the choppers frozen (the gain_ratio row,
  transistors), because 1 / (2 fchop Cp) on each side then limits R3.
