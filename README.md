# crisp-chop

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation, in
SKY130, for the sensor front end of a low-power microcontroller. An unchopped two-stage Miller
path sets the bandwidth. A chopped path with an integrator runs beside it, takes over below
about 1 kHz and divides the wideband path's offset and 1/f noise by its own gain, so that the
untrimmed input offset stays under 30 uV at every corner on under 26 uA. Every block is a
hand-written SPICE subcircuit on the kit's devices.

## Block diagram

```
              +--------------------------------------------------+
 inp --+----->| input_stage (PMOS pair) --> n1 --> output_stage  |---+--> out
 inn --|--+-->|                             ^     (class A, Cc) |   |    20 pF
       |  |   |                             | Rz                 |   |
       |  |   |  chop_core                  |                    |   |
       +--+-->|  chop_in --> gm_stage --> chop_out --> integrator |   |
              |  (CMOS TGs)  (degenerated   (CMOS TGs)  (Cint)    |   |
              |              PMOS pair,                           |   |
              |              cascoded loads, CMFB)                |   |
              +--------------------------------------------------+   |
 phi1, phi1_b, phi2, phi2_b: chopper clocks     bias: beta multiplier, start-up
```

The wideband path and the chopped path sum their currents at n1, the input of the output stage.
The integrator drives n1 through Rz, whose zero near 1 kHz cancels the integrator's pole, so the
open-loop response falls as one pole through the unity-gain frequency.

## Results

Every figure below is from the schematic (all blocks as transistors with estimated wire loads),
measured by the sign-off run (`signoff run signoff/crisp_chop.toml`) of 2026-12-23. The offset
and ripple columns give the worst of ten mismatch seeds at each corner. Corners are tt (1.8 V,
27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and
C).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Supply current (uA) | at most 26 | 16.7 | | | met |
| Input offset, gain 100 (uV) | at most 30 | 10.7 | 8.6 | 10.6 | met |
| Unity-gain frequency into 20 pF (kHz) | at least 150 | 244 | 174 | 332 | met |
| Phase margin, choppers held in each phase (deg) | at least 50 | 78.2 | 78.9 | 75.9 | met |
| Settling to 0.1 %, 50 mV step, gain 10 (us) | at most 1000 | 622 | 732 | 518 | met |
| Gain error, gain 100 (%) | at most 0.1 | 0.012 | | | met |
| Gain error, gain 10 (%) | at most 0.1 | 0.0001 | 0.015 | 0.0013 | met |
| Integrator loop phase margin (deg) | at least 60 | 65.4 | 69.5 | 62.3 | met |
| Common-mode loop phase margin (deg) | at least 60 | 94.2 | 95.2 | 93.4 | met |
| Bias start-up after a 1 us ramp (us) | at most 100 | 1.9 | 12.6 | 2.6 | met |
| Model settling against transistors (%) | at most 15 | | | | not built |
| Ripple, gain 100, stretch (mVpp) | at most 2 | 5.6 | 2.8 | 11.0 | missed |
| Input noise at 100 Hz, stretch, estimate (nV/rtHz) | at most 80 | 159 | 158 | 154 | missed |

The ripple row of the sign-off judges the nominal run, which has no mismatch and reads 1.1 uV to
1.3 uV. The table gives the worst seed instead, because the gm_stage offset of a real part sets
the ripple. The noise figure is the chopped path's .noise density at 20 kHz with the choppers
static, referred to the input, with the degeneration's 4kTR added by hand.

The project's own rows hold the budgets that connect the blocks:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Chopped-path gain ratio, gm3 R3 gm_int / gm1 | at least 2000 | 3920 | 4370 | 2098 | met |
| gm3 R3 | at least 1500 | 3489 | 3567 | 2052 | met |
| Cp that chop_out swaps on each side (fF) | at most 75 | 55.8 | 63.4 | 60.8 | met |
| Rz temperature coefficient (ppm/K) | at least 300 | 496 | | | met |

The model settling row and the parts not built yet (the model, the drawn chop_core and two of
the planted faults) stand in `signoff/pending` with their reasons, so the sign-off ends
SIGNOFF OPEN. The two stretch rows are printed and gate nothing.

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

You need ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest,
and the `signoff` command, which the project uses to run its benches and judge every figure
against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failed only on the items listed in `signoff/pending`.

Run the amplifier's main bench, the gain-100 closed loop with chopping, at the typical corner:

```
make gain100
```

Run the measurement code's tests:

```
make test
```

Every bench has its own target (`make offset CORNER=slow_cold`, `make loop PHASE=2`,
`make startup RAMP=1m`), and `make signoff` runs the whole sign-off at every corner. The
setup of a new checkout is in DEVELOPERS.md, and the datasheet is in doc/datasheet.md.
