# Design notes

Each note below is a failure met while the first cut was brought up, with its cause and the fix
that the circuits or benches now carry. Figures are from schematic runs at tt unless a note says
otherwise.

## Input pairs out of headroom on pfet_01v8

The first input and gm-stage pairs used sky130_fd_pr__pfet_01v8. With its threshold near 0.9 V
and the gates at 0.3 V, the sources sat so high that the tails had no room below vdd at
slow_cold. Both pairs and every PMOS current source now use pfet_01v8_lvt with bodies at vdd.

## gm_stage loads in triode

With vcn at 0.6 V the NMOS cascodes left their loads only 94 mV of Vds, the loads ran in triode,
and the frozen-chopper loop bench read gm3 R3 = 236 against the 1500 that the offset budget
needs. The cascodes became nfet_01v8_lvt W=8 L=2, vcn was raised to 0.7 V, and PMOS cascodes
were added on the pair's drains so that gm3 R3 is no longer capped by the pair's own gm ro. The
loop bench now reads gm3 R3 = 2450 at tt.

## Chopped-path gain ratio short of 2000

With the integrator at its budgeted 4 uA its transconductance, and so the chopped path's gain
ratio gm3 R3 gm_int / gm1, stayed well under 2000. The integrator tail was raised to 6 uA and
its pair widened to W=120 L=4, which gives a ratio of 2758 at tt. The amplifier's budget is
therefore about 19.5 uA, 2 uA above the plan's 17.5 uA and still under the specification's
26 uA.

## Chopped path open at the operating point

The first clock sources started with both phases low for the first dead time. The operating
point then had chop_out open, the integrator's inputs floated, and the transient began with the
integrator at a rail and took milliseconds to recover. The clocks now start in phase 1, so the
operating point is solved with the chopped path connected.

## False operating point from res_xhigh_po

Under the sign-off header the operating point of the whole amplifier put the gm_stage source
node at -1.8e9 V and a stage output at 2.46 V. res_xhigh_po's resistance has a voltage
coefficient that turns negative far outside the rails, and ngspice's gmin stepping found that
branch. Three changes keep every bench on the real solution:

- gm_stage carries a `.nodeset` on each of its internal nodes.
- The configuration sets `gminsteps=0`, so that an operating point that direct iteration
  cannot find is found by source stepping.
- A bench that follows an `op` with another analysis calls `reset` first. An operating point
  solved from an earlier solution by source stepping landed on the false branch again (the
  common-mode loop read 68 degrees instead of 97 at slow_cold, and an offset transient stalled
  at its first point).

Each bench checks the gm_stage source nodes against the rails and prints an `error:` line and
no figure when they lie outside, so a false solution fails its row instead of passing with
nonsense figures.

## Waveform rows with equal times

The gain100 waveform failed to read because two rows printed the same time. ngspice takes very
small steps at clock breakpoints, and 11 significant digits could not tell them apart. The decks
now write 15 digits.

## Noise estimate counting the integrator at 20 kHz

The first noise bench referred all of the gm_stage output noise to the input and read
244 nV/rtHz. Half of that power came from the integrator's own devices, whose noise the frozen
bench refers through Cint at 20 kHz. In the chopping amplifier that noise is referred at the
signal frequency, 100 Hz, where it is 200 times smaller. The bench now sums only the chop_in,
gm_stage and chop_out devices (crisp_chop.noise), which reads 155 nV/rtHz before the
degeneration's 4kTR is added. This is still above the 80 nV/rtHz stretch row.

## Cp above 75 fF

The first gm_stage presented 77.7 fF on each output to chop_out with its estimated wire load,
over the 75 fF that the R3 budget allows. The PMOS cascodes went from W=16 to W=12 and the
common-mode sense devices from W=2 to W=1, which brings Cp to 72.2 fF. The narrower cascode
costs the pair 15 mV of source-drain voltage and brings gm3 R3 from 2581 to 2450.
