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

RESULTS_TABLE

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
