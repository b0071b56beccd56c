# crisp-chop

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation, in
SKY130, for the sensor front end of a low-power microcontroller. An unchopped two-stage Miller
path sets the bandwidth. A chopped path with an integrator runs beside it, takes over below
about 1 kHz and divides the wideband path's offset and 1/f noise by its own gain, so that the
untrimmed input offset stays under 30 uV at every corner on under 26 uA. Every block is a
hand-written SPICE subcircuit on the kit's devices.

## Block diagram

```
              +----------------------------------------------------+
 inp --+----->| input_stage (PMOS pair) --> n1 --> output_stage    |---+--> out
 inn --|--+-->|                             ^     (class A, Cc)   |   |    20 pF
       |  |   |                             | Rz                   |   |
       |  |   |  chop_core (drawn)          |                      |   |
       +--+-->|  chop_in --> gm_stage --> chop_out --> integrator   |   |
              |  (CMOS TGs)  (degenerated   (CMOS TGs)  (Cint)      |   |
              |              PMOS pair folded                       |   |
              |              into cascoded                          |   |
              |              sinks, CMFB)                           |   |
              +----------------------------------------------------+   |
 phi1, phi1_b, phi2, phi2_b: chopper clocks     bias: beta multiplier, start-up
```

The wideband path and the chopped path sum their currents at n1, the input of the output stage.
The integrator drives n1 through Rz, whose zero near 1 kHz cancels the integrator's pole, so the
open-loop response falls as one pole through the unity-gain frequency. The gm stage's pair folds
into NMOS sinks, so its drains sit near 0.36 V whatever the supply, and its outputs are cascoded
on both sides.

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

The noise figure is the chopped path's .noise density at 20 kHz with the choppers static,
referred to the input, with the degeneration's 4kTR added by hand. Why the two stretch rows are
missed, and what meeting them would take, is in doc/noise_and_ripple.md.

The 0 V row leaves out fast_hot, where the gm stage's pair runs out of headroom at 0 V input and
the offset reads 9.6 mV. The specification fixes the input common mode at 0.3 V.

chop_core is drawn by `layout/chop_core.tcl` from the kit's device generators. Its own sign-off
(`signoff run signoff/chop_core.toml`, 2026-12-23) finds no DRC error in the kit's KLayout deck or
Magic's full rules, matches LVS, and reads Cp at 40.5 to 41.4 fF on the extracted core. It
measures 107 um by 95.6 um, 10,229 um2 (not a specification figure). The picture is
doc/chop_core_layout.png. Both configurations ended SIGNOFF PASS in that run, and
`signoff/pending` is empty.

The real-number model, model/crisp_chop.sv, takes its parameters from block runs at each corner
and settles within 2.1 %, 1.4 % and 6.6 % of the transistors at tt, slow_cold and fast_hot (the
model_settling row above). `make spectrum` runs it for one second at tt and writes its output
spectrum (doc/spectrum.png, doc/spectrum.md). The datasheet, doc/datasheet.md, gives how to
connect and clock the amplifier, every figure above, and the figures an integrator needs beside
them (output swing, input common-mode range, PSRR and CMRR, power-up and overload recovery, and
the offset when the clocks stop), which `make characterize` runs outside CI into
doc/characterization.md.

The crossing corners (ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, and the passives crossed
against the transistors) are run outside CI by `make crossings` and recorded in
doc/crossings.md. Every binding row of the specification that those benches measure is met there. The 0 V input row is
missed at the three hot crossings, as at fast_hot. The offset over 100 mismatch seeds at tt and slow_cold is run by `make sweep`
and recorded in doc/offset_sweep.md with its histogram (worst 5.56 uV, sigma 1.13 uV at
slow_cold, chop_core extracted).

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | amplifier inputs, common mode 0.3 V |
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
.venv, and every make target runs Python from there. `.ci/run` installs the Debian packages
that it uses (make, patch, python3-venv, iverilog), builds the same environment with
`make venv`, runs `make test`, draws chop_core and runs both sign-off configurations. On a clean
clone with an empty HOME on eight cores it took 7 min 1 s of wall time and ended SIGNOFF PASS for
both configurations (2026-12-23).

Every bench target first draws chop_core with Magic (`make layout`), because the benches
simulate its extracted netlist. Every bench has its own target (`make offset CORNER=slow_cold`,
`make loop PHASE=2`, `make startup RAMP=1m`, `make model CORNER=fast_hot`, `make cp`), and `make
signoff` runs the whole sign-off of both configurations at every corner. The offset, supply,
gain100 and settle benches take the input common mode as a parameter, for example
`signoff sim signoff/crisp_chop.toml offset --corner tt --at common=0.1`. The benches share
their supply, mid-supply reference and operating-point check through benches/common.sp and
benches/rail_check.sp. The setup of a new checkout is in DEVELOPERS.md.
