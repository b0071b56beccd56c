# crisp-chop datasheet

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation for
SKY130. A two-stage Miller path sets the bandwidth, and a chopped gm stage with an integrator
takes over below about 1 kHz, where it divides the wideband path's offset and 1/f noise by its
gain of about 3900 at tt. The amplifier runs from 1.62 V to 1.98 V and needs complementary,
non-overlapping 20 kHz clocks from the host.

Every figure on this page is a schematic figure (transistors with junction areas and estimated
wire loads) from the sign-off run `signoff run signoff/crisp_chop.toml` of 2026-12-23, unless a
line says otherwise. No block has been drawn yet, so there are no extracted figures.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | amplifier inputs, common mode 0.3 V |
| out | output | class-A output, centred at vdd/2 |
| phi1, phi1_b | input | chopper phase 1 and its complement, 20 kHz, rail to rail |
| phi2, phi2_b | input | chopper phase 2 and its complement, non-overlapping with phase 1 |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | -40 C to 85 C |
| input common mode | 0.3 V |
| clocks | 20 kHz, 100 ns gap between phases, 10 ns edges, 1 kohm source |
| load | 20 pF and a 1 Mohm feedback network returned to a reference that centres out at vdd/2 |

The benches drive the input from 10 kohm and close the loop with identical kit res_high_po
units, 990 kohm and 10 kohm in gain 100, 900 kohm and 100 kohm in gain 10.

## Electrical characteristics

| parameter | condition | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| supply current (uA) | chopping, gain 100 | 16.7 | | | at most 26 |
| input offset (uV) | worst of 10 seeds, gain 100 | 10.7 | 8.6 | 10.6 | at most 30 |
| unity-gain frequency (kHz) | 20 pF, choppers held | 244 | 174 | 332 | at least 150 |
| phase margin (deg) | 20 pF, choppers held | 78.2 | 78.9 | 75.9 | at least 50 |
| DC open-loop gain (dB) | choppers held | 140 | 138 | 136 | |
| settling to 0.1 % (us) | 50 mV step, gain 10 | 622 | 732 | 518 | at most 1000 |
| gain error (%) | gain 100 | 0.012 | | | at most 0.1 |
| gain error (%) | gain 10 | 0.0001 | 0.015 | 0.0013 | at most 0.1 |
| output ripple (mVpp) | worst of 10 seeds, gain 100 | 5.6 | 2.8 | 11.0 | at most 2 (stretch) |
| input noise estimate (nV/rtHz) | chopped path at 20 kHz, choppers held | 159 | 158 | 154 | at most 80 (stretch) |
| bias start-up (us) | after a 1 us supply ramp | 1.9 | 12.6 | 2.6 | at most 100 |
| chopped-path gain ratio | choppers held | 3920 | 4370 | 2098 | at least 2000 (own row) |
| integrator zero fz (Hz) | choppers held | 941 | 844 | 1118 | |

Corners: tt is 1.8 V and 27 C. slow_cold is ss, 1.62 V, -40 C with high resistors and
capacitors. fast_hot is ff, 1.98 V, 85 C with low resistors and capacitors.

The ripple and noise rows are stretch goals and are not met. The ripple is set by the gm
stage's own offset, which the integrator turns into a triangle at the chopping frequency. The
noise estimate is dominated by the gm stage's NMOS loads and common-mode devices.

## Typical curves

![Open-loop gain and phase into 20 pF at tt](open_loop.png)

The open-loop response falls at 40 dB per decade below the integrator's zero near 941 Hz and
at 20 dB per decade above it, through the unity-gain frequency.

![Gain-10 step response at tt](settling.png)

The chop-period average settles with the pole-zero doublet's small, slow tail, which sets the
0.1 % settling time.

Both plots are drawn by `make plots` (crisp_chop.plots) from the waveform files of the sign-off
run named above.

## Current budget

| block | current (design) |
|---|---|
| bias | 1.1 uA |
| input_stage | 3 uA |
| output_stage | 5 uA |
| gm_stage with common-mode feedback | 4 uA |
| integrator | 6 uA |

The integrator carries 6 uA, 2 uA more than the plan's budget, because the chopped path's gain
ratio gm3 R3 gm_int / gm1 needs its transconductance. The measured supply current is 16.7 uA at
tt.

## Area

The capacitors set the area: Cc (86 um by 86 um), Cint and its matching capacitor (141 um by
141 um each) are about 47,000 um2 of cap_mim_m3_1. The area is an estimate from the capacitor
sizes, because nothing has been drawn.

## Known limitations

- The ripple and noise stretch rows are not met.
- The model and the drawn chop_core are not built yet, so the model settling row is open and no
  figure is extracted.
- ngspice drops res_xhigh_po's temperature coefficient, so the gm stage's degeneration does not
  drift in simulation as it will in silicon.
