# crisp-chop

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation, in
SKY130, for the sensor front end of a low-power microcontroller. An unchopped two-stage Miller
path sets the bandwidth. A chopped path with an integrator runs beside it, takes over below
about 1 kHz and divides the wideband path's offset and 1/f noise by its own gain, so that the
untrimmed input offset stays under 30 uV at every corner on under 26 uA. Both paths take
complementary input pairs, so the input common mode may sit anywhere from 0 V to vdd. Every
block is a hand-written SPICE subcircuit on the kit's devices.

## Block diagram

```
              +----------------------------------------------------+
 inp --+----->| input_stage (PMOS and      --> n1 --> output_stage |---+--> out
 inn --|--+-->|  NMOS pairs, folded)            ^     (class A, Cc)|   |    20 pF
       |  |   |                                 | Rz               |   |
       |  |   |  chop_core (drawn)              |                  |   |
       +--+-->|  chop_in --> gm_stage --> chop_out --> integrator   |   |
              |  (low-Vt     (degenerated   (CMOS TGs)  (Cint)      |   |
              |   TGs)       PMOS and NMOS                          |   |
              |              pairs folded,                          |   |
              |              cascoded, CMFB)                        |   |
              +----------------------------------------------------+   |
 phi1, phi1_b, phi2, phi2_b: chopper clocks
 bias: beta multiplier, start-up, vsw sets where both stages hand their tails to the NMOS pairs
```

The wideband path and the chopped path sum their currents at n1, the input of the output stage.
The integrator drives n1 through Rz, whose zero near 1 kHz cancels the integrator's pole, so the
open-loop response falls as one pole through the unity-gain frequency. In each stage a current
switch hands the PMOS pair's tail to an lvt NMOS pair as the input nears vdd, about 0.8 V below
it, and the same switched current sets tracking top sources for the NMOS pair, so that they carry
current only while that pair conducts. The gm stage folds both pairs into cascoded outputs with
common-mode feedback; the input stage folds them into a cascoded summing stage whose mirror
drives n1.

## Results

The tables below are written by `make tables` (crisp_chop/tables.py) from the sign-off run's own
table, build/signoff/crisp_chop/spec/values.csv, of the run named in their first line
(`signoff run signoff/crisp_chop.toml`). In that run chop_core (chop_in and gm_stage) is
simulated from its extracted layout and every other block from its schematic, with estimated
wire loads, so the View column reads schematic for every bench that holds chop_core. The cmfb
bench breaks a loop inside gm_stage and simulates the schematic of chop_in and gm_stage. The
model rows compare the real-number model with the transistors at each corner. The offset and
ripple columns give the worst of ten mismatch seeds. Corners are tt (1.8 V, 27 C), slow_cold
(ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C).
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

The noise figure is the chopped path's .noise density at 20 kHz with the choppers static,
referred to the input, with the degeneration's 4kTR added by hand. Why the two stretch rows are
missed, and what meeting them would take, is in doc/noise_and_ripple.md.

The specification fixes the input common mode at 0.3 V. The rows from offset_ground to
offset_skew hold the rail-to-rail input: the offset with the input at 0 V and at the corner's own
vdd (nominal devices at every corner, ten seeds where the spread is widest), UGF and phase
margin at 0 V, at the hand-over (0.8 V below vdd) and at vdd, the chopped path's gain and zero at
those three points, settling at 0 V and at vdd, the unity-gain buffer's phase margin, the input
chopper's on-resistance and the offset with the clock edges 25 ns late. chop_in_ron runs the
schematic of chop_in, which is the part of the drawn chop_core whose devices it measures.

chop_core is drawn by `layout/chop_core.tcl` from the kit's device generators, mirror-symmetric
about its vertical axis, so that each gm-stage net and its mirror carry the same wiring. Its own
sign-off (`signoff run signoff/chop_core.toml` in `make signoff`, 2026-12-24) finds no DRC error
in the kit's KLayout deck or Magic's full rules, matches LVS, and reads Cp at 44.2 to 45.3 fF on
the extracted core. It measures 130.2 um by 146.8 um, 19,113 um2 (not a specification figure).
The picture is doc/chop_core_layout.png. Both configurations ended SIGNOFF PASS in that run, no
operating point fell back to ngspice's transient start, and `signoff/pending` is empty.

The real-number model, model/crisp_chop.sv, takes its parameters from block runs at each corner.
It settles within 2.1 %, 1.5 % and 4.2 % of the transistors at tt, slow_cold and fast_hot after
a 50 mV rising step, and within 3.7 %, 4.6 % and 2.9 % after a falling one (rows model_settling
and model_settling_falling of the sign-off run above). `make spectrum` runs it for one second at
tt and writes its output spectrum (doc/spectrum.png, doc/spectrum.md). The datasheet,
doc/datasheet.md, gives how to connect and clock the amplifier, every figure above, and the
figures an integrator needs beside them (output swing, PSRR and CMRR, power-up and overload
recovery, and the offset when the clocks stop), which `make characterize` runs outside CI into
doc/characterization.md. `make common-mode` measures the input common-mode range while chopping
at every corner, with the input bias current, into doc/common_mode.md and doc/common_mode.png.

The crossing corners (ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, and the passives crossed
against the transistors) are run outside CI by `make crossings` and recorded in
doc/crossings.md, once on nominal devices at 0.3 V, at 0 V, near the hand-over and at vdd (run
of 2026-12-24 that ended at 09:03 UTC, chop_core extracted). Every binding row of the
specification that those benches measure is met there, and the offset reads at most 1.1 uV at
every crossing and common mode. One of the project's own budgets is missed there and listed in
doc/design_review.rst (C6): fz reads 689 Hz at 0 V at ff with high passives, against 700 Hz. The
gain ratio at ff, 1.62 V, 85 C, once 1849 with the input at vdd (C7), reads at least 2815. The
supply row, which binds at tt only, reads 26.2 uA at 0.3 V and 32.3 uA at vdd at ff, 1.62 V,
85 C.
`make sweep` runs the offset bench over 100 mismatch seeds in five cases, tt and slow_cold at
0.3 V, fast_hot at 0 V, and slow_cold at vdd with perfect clocks and with phase 1's falling edge
25 ns early (the run that ended 2026-12-24 at 08:15 UTC, chop_core extracted; doc/offset_sweep.md,
doc/offset_histogram.png). Every seed gave a figure and the worst offset reads 4.5, 5.7, 4.6,
4.6 and 8.9 uV. The early edge widens the spread at vdd from a sigma of 1.2 uV to 2.1 uV, through
the gm stage's own offset (see the datasheet's Clocking it). The worst ripple over those seeds
reads 5.6 mV, against the stretch row's 2 mV.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | amplifier inputs, common mode 0 V to vdd |
| out | output | class-A output, centred at vdd/2, for 20 pF and a 1 Mohm feedback network |
| phi1, phi1_b | input | chopper phase 1 and its complement, 20 kHz, rail to rail |
| phi2, phi2_b | input | chopper phase 2 and its complement, non-overlapping with phase 1 |
| vdd, vss | supply | 1.62 V to 1.98 V |

There is no enable, trim or bias pin. The clocks come from the host's clock buffers.

## Running it

The machine must provide ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and
KLayout, Icarus Verilog, Python 3.11 and the `signoff` command, which the project needs to run
its benches and judge every figure against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on the items listed in
`signoff/pending`.

Run the amplifier's main bench, the gain-100 closed loop with chopping, at the typical corner:

```
make gain100
```

Run the measurement code's tests:

```
make test
```

Both commands first install the Python packages of requirements.txt into a local environment,
.venv, and every make target runs Python from there. `.ci/run` installs the Debian packages that
it uses (make, patch, python3-venv, iverilog), builds the same environment with `make venv`,
runs `make test`, draws chop_core and runs both sign-off configurations. On a clean clone of
commit 58c4522 with an empty HOME on eight cores it took 18 min 39 s of wall time and 111.8
CPU-minutes (bash's `time` around `.ci/run`), passed 194 tests, printed no transient-fallback
start and ended SIGNOFF PASS for both configurations (2026-12-24). The three falling-step runs
of the model bench took 2.8 to 3.0 minutes each there. A clean clone of 88ee469, before that
row, took 11 min 5 s and 70.6 CPU-minutes in an earlier run; the rest of the difference was not
traced.

Every bench target first draws chop_core with Magic (`make layout`), because the benches
simulate its extracted netlist. Every bench has its own target (`make offset CORNER=slow_cold`,
`make loop PHASE=2`, `make buffer`, `make switches`, `make startup RAMP=1m`, `make model
CORNER=fast_hot`, `make cp`), and `make signoff` runs the whole sign-off of both configurations
at every corner. The supply, offset, settle, gain100, loop and buffer targets take the input
common mode as `COMMON=0.1` (volts) or `BELOW_VDD=0` (volts below the corner's own vdd), and the
chopping benches take `SKEW=25n`, which moves phase 1's falling edge and phase 2's rising edge
later by that time. The same settings work with `signoff sim`, for example `signoff sim
signoff/crisp_chop.toml offset --corner tt --at below_vdd=0`. The benches share their supply,
input common mode, mid-supply reference and operating-point check through benches/common.sp and
benches/rail_check.sp. The setup of a new checkout is in DEVELOPERS.md.
