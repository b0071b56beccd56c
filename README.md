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

Every figure below is from the sign-off run of 2026-12-23 (`signoff run signoff/crisp_chop.toml`).
chop_core (chop_in and gm_stage) is simulated from its extracted layout and every other block
from its schematic, with estimated wire loads. The cmfb bench breaks a loop inside gm_stage, so
it simulates the schematic of chop_in and gm_stage instead of the drawn core. The offset and
ripple columns give the worst of ten mismatch seeds at each corner. Corners are tt (1.8 V,
27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and
C).

| Row | Limit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|
| Supply current (uA) | at most 26 | 17.8 | | | extracted core | met |
| Input offset, gain 100 (uV) | at most 30 | 2.23 | 2.75 | 1.97 | extracted core | met |
| Unity-gain frequency into 20 pF (kHz) | at least 150 | 244 | 174 | 331 | extracted core | met |
| Phase margin, choppers held in each phase (deg) | at least 50 | 78.0 | 78.8 | 75.6 | extracted core | met |
| Settling to 0.1 %, 50 mV step, gain 10 (us) | at most 1000 | 578 | 645 | 496 | extracted core | met |
| Gain error, gain 100 (%) | at most 0.1 | 0.0056 | | | extracted core | met |
| Gain error, gain 10 (%) | at most 0.1 | 0.0005 | 0.0008 | 0.0004 | extracted core | met |
| Integrator loop phase margin (deg) | at least 60 | 65.4 | 69.5 | 61.8 | extracted core | met |
| Common-mode loop phase margin (deg) | at least 60 | 93.8 | 96.7 | 91.9 | schematic | met |
| Bias start-up after a 1 us ramp (us) | at most 100 | 5.5 | 21.5 | 4.5 | extracted core | met |
| Model settling against transistors (%) | at most 15 | | | | | not built |
| Ripple, gain 100, stretch (mVpp) | at most 2 | 3.38 | 2.05 | 5.74 | extracted core | missed |
| Input noise at 100 Hz, stretch, estimate (nV/rtHz) | at most 80 | 124 | 127 | 115 | extracted core | missed |

The noise figure is the chopped path's .noise density at 20 kHz with the choppers static,
referred to the input, with the degeneration's 4kTR added by hand. Why the two stretch rows are
missed, and what meeting them would take, is in doc/noise_and_ripple.md.

The project's own rows hold the budgets that connect the blocks:

| Row | Limit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|
| Chopped-path gain ratio, gm3 R3 gm_int / gm1 | at least 2000 | 10513 | 11308 | 8901 | extracted core | met |
| The same at 1.62 V | at least 2000 | 10193 | 11308 | 8244 | extracted core | met |
| gm3 R3 | at least 1500 | 9213 | 9228 | 8381 | extracted core | met |
| The same at 1.62 V | at least 1500 | 8884 | 9228 | 7667 | extracted core | met |
| Cp that chop_out swaps on each side (fF) | at most 75 | 40.9 | 41.4 | 40.5 | extracted core | met |
| Input offset at 0 V input common mode, nominal (uV) | at most 30 | 1.81 | 0.05 | | extracted core | met |
| Rz temperature coefficient (ppm/K) | at least 300 | 496 | | | schematic | met |

The 0 V row leaves out fast_hot, where the gm stage's pair runs out of headroom at 0 V input and
the offset reads 9.6 mV. The specification fixes the input common mode at 0.3 V.

chop_core is drawn by `layout/chop_core.tcl` from the kit's device generators. Its own sign-off
(`signoff run signoff/chop_core.toml`, 2026-12-23) finds no DRC error in the kit's KLayout deck or
Magic's full rules, matches LVS, and reads Cp at 40.5 to 41.4 fF on the extracted core. It
measures 107 um by 95.6 um, 10,229 um2 (not a specification figure). The picture is
doc/chop_core_layout.png. The model, its settling row and the second circuit fault are not built
yet and stand in `signoff/pending`, so the sign-off of the amplifier ends SIGNOFF OPEN.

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

You need ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, Python 3.11
with numpy, scipy and pytest, and the `signoff` command, which the project uses to run its benches
and judge every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failed only on the items listed in `signoff/pending`.

Run the amplifier's main bench, the gain-100 closed loop with chopping, at the typical corner:

```
make gain100
```

Run the measurement code's tests:

```
make test
```

`.ci/run` installs the Python packages, runs `make test`, draws chop_core and runs both
sign-off configurations. On a clean clone on eight cores it took 6 min 28 s of wall time
(2026-12-23).

Every bench target first draws chop_core with Magic (`make layout`), because the benches
simulate its extracted netlist. Every bench has its own target (`make offset CORNER=slow_cold`,
`make loop PHASE=2`, `make startup RAMP=1m`), and `make signoff` runs the whole sign-off of both
configurations at every corner. The offset, supply, gain100 and settle benches take the input
common mode as a parameter, for example
`signoff sim signoff/crisp_chop.toml offset --corner tt --at common=0.1`. The
setup of a new checkout is in DEVELOPERS.md, and the datasheet is in doc/datasheet.md.
