# crisp-chop datasheet

crisp-chop is a chopper-stabilized operational amplifier with multipath compensation for
SKY130. A two-stage Miller path sets the bandwidth, and a chopped gm stage with an integrator
takes over below about 1 kHz, where it divides the wideband path's offset and 1/f noise by its
gain of about 10,500 at tt. The amplifier runs from 1.62 V to 1.98 V and needs complementary,
non-overlapping 20 kHz clocks from the host.

Every figure on this page is from the sign-off run `signoff run signoff/crisp_chop.toml` of
2026-12-23, unless a line says otherwise. In that run chop_core (the input chopper and the gm
stage) is simulated from its extracted layout and every other block from its schematic, with
junction areas and estimated wire loads. The common-mode loop's phase margin comes from the
schematic of chop_in and gm_stage, because its bench breaks a loop inside the core.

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
| supply current (uA) | chopping, gain 100 | 17.8 | | | at most 26 |
| input offset (uV) | worst of 10 seeds, gain 100 | 2.23 | 2.75 | 1.97 | at most 30 |
| input offset (uV) | 0 V input common mode, nominal devices | 1.81 | 0.05 | 9586 | at most 30 at tt and slow_cold (own row) |
| unity-gain frequency (kHz) | 20 pF, choppers held | 244 | 174 | 331 | at least 150 |
| phase margin (deg) | 20 pF, choppers held | 78.0 | 78.8 | 75.6 | at least 50 |
| DC open-loop gain (dB) | choppers held | 144 | 141 | 145 | |
| settling to 0.1 % (us) | 50 mV step, gain 10 | 578 | 645 | 496 | at most 1000 |
| gain error (%) | gain 100 | 0.0056 | | | at most 0.1 |
| gain error (%) | gain 10 | 0.0005 | 0.0008 | 0.0004 | at most 0.1 |
| output ripple (mVpp) | worst of 10 seeds, gain 100 | 3.38 | 2.05 | 5.74 | at most 2 (stretch) |
| input noise estimate (nV/rtHz) | chopped path at 20 kHz, choppers held | 124 | 127 | 115 | at most 80 (stretch) |
| bias start-up (us) | after a 1 us supply ramp | 5.5 | 21.5 | 4.5 | at most 100 |
| chopped-path gain ratio | choppers held | 10513 | 11308 | 8901 | at least 2000 (own row) |
| integrator zero fz (Hz) | choppers held | 978 | 894 | 1170 | |
| integrator range around n1 (V) | down and up, input error under 10 uV | 0.50, 0.46 | 0.42, 0.39 | 0.42, 0.50 | at least 0.25 (plan) |

Corners: tt is 1.8 V and 27 C. slow_cold is ss, 1.62 V, -40 C with high resistors and
capacitors. fast_hot is ff, 1.98 V, 85 C with low resistors and capacitors.

The ripple and noise rows are stretch goals and are not met. The ripple is set by the gm
stage's own offset, which the integrator turns into a triangle at the chopping frequency. The
noise estimate is dominated by the gm stage's fold sinks. doc/noise_and_ripple.md gives both
analyses. At 0 V input common mode the chopped path works at tt and slow_cold, but at fast_hot
the gm stage's pair runs out of headroom and the offset reads 9.6 mV, so keep the input at
0.3 V, as the specification gives it, at hot corners.

## Typical curves

![Input offset over 100 mismatch seeds at tt and slow_cold](offset_histogram.png)

Over 100 mismatch seeds the offset has a mean of 0.38 uV and a sigma of 0.85 uV at tt, and a
mean of 0.56 uV and a sigma of 1.13 uV at slow_cold, the corner with the widest spread in the
sign-off run. The worst seed reads 5.56 uV, against the limit of 30 uV, and every seed gave a
figure. The histogram and its table, doc/offset_sweep.md, are written by `make sweep`
(corners/sweep.py) from `signoff sim` runs with chop_core extracted.

![Open-loop gain and phase into 20 pF at tt](open_loop.png)

The open-loop response falls at 40 dB per decade below the integrator's zero near 980 Hz and
at 20 dB per decade above it, through the unity-gain frequency.

![Gain-10 step response at tt](settling.png)

The chop-period average settles with the pole-zero doublet's small, slow tail, which sets the
0.1 % settling time.

Both plots are drawn by `make plots` (crisp_chop.plots) from the waveform files of the sign-off
run named above.

## Current budget

| block | current (design) |
|---|---|
| bias | 1.4 uA |
| input_stage | 3 uA |
| output_stage | 5 uA |
| gm_stage with its top loads and common-mode feedback | 4.4 uA |
| integrator | 6 uA |

The integrator carries 6 uA, 2 uA more than the plan's budget, because the chopped path's gain
ratio gm3 R3 gm_int / gm1 needs its transconductance. The measured supply current is 17.8 uA at
tt.

## Area

chop_core is drawn and measures 107 um by 95.6 um, 10,229 um2, from its own sign-off
(`signoff run signoff/chop_core.toml`, 2026-12-23). The rest is not drawn yet. Its capacitors
set its area: Cc (86 um by 86 um), Cint and its matching capacitor (141 um by 141 um each) are
about 47,000 um2 of cap_mim_m3_1, an estimate from the device sizes. Neither figure is a
specification limit.

![chop_core layout](chop_core_layout.png)

The picture is drawn by `make layout-png` (layout/plot.py) from the GDS that
`layout/chop_core.tcl` writes.

## Known limitations

- The ripple and noise stretch rows are not met.
- The model is not built yet, so the model settling row is open.
- The gm stage's output current clips at its top loads' current, 0.22 uA at tt, which is a
  differential input of about 40 mV, so a large step slews the integrator for a moment.
- ngspice drops res_xhigh_po's temperature coefficient, so the gm stage's degeneration does not
  drift in simulation as it will in silicon.
