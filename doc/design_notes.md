# Design notes

Each note below is a failure met while the first cut was brought up, with its cause and the fix
that the circuits or benches now carry. Every figure is a schematic figure from the bench that
the note names, run with `signoff sim signoff/crisp_chop.toml BENCH` at tt unless the note
names a corner. A run called scratch was made in a scratch copy of the project that held the
design as it then stood. A run called ideal-bias replaced the bias block with an ideal 0.5 uA
source and fixed vcm and vcn levels, before the bias block existed.

## Budgets against the plan

The sign-off run of 2026-12-23 (schematic) measures the first cut against the plan's budgets:

| budget | plan | first cut | note |
|---|---|---|---|
| supply current | 17.5 uA | 19.1 uA by design, 16.7 uA measured at tt | the integrator carries 6 uA instead of 4 uA |
| gain ratio gm3 R3 gm_int / gm1 | above 2000 | 3920 at tt, 4370 at slow_cold, 2098 at fast_hot | met |
| pairs' bodies | at vdd | at vdd | met |
| fz | near 1.1 kHz | 941 Hz at tt, 844 Hz at slow_cold, 1118 Hz at fast_hot | 15 % under the plan at tt; settling still meets its row |
| integrator range | n1 plus or minus 0.25 V | at least 0.31 V down and 0.33 V up, at fast_hot | met |

fz at slow_cold is 844 Hz in ngspice. With res_xhigh_po's silicon coefficient, which ngspice
drops, the degeneration is about 17 % higher at -40 C and gm3 about 9 % lower, which puts fz
near 770 Hz, still above the 700 Hz that settling at slow_cold needs. This correction is worked
by hand and not simulated.

## Input pairs out of headroom on pfet_01v8

The first input and gm-stage pairs used sky130_fd_pr__pfet_01v8. With its threshold near 0.9 V
and the gates at 0.3 V, the sources sat so high that the tails had no room below vdd at
slow_cold. Both pairs and every PMOS current source now use pfet_01v8_lvt with bodies at vdd.

## gm_stage loads in triode

With vcn at 0.6 V the NMOS cascodes left their loads only 94 mV of Vds, the loads ran in triode,
and the frozen-chopper loop bench (scratch, ideal-bias) read gm3 R3 = 236 against the 1500 that the offset budget
needs. The cascodes became nfet_01v8_lvt W=8 L=2, vcn was raised to 0.7 V, and PMOS cascodes
were added on the pair's drains so that gm3 R3 is no longer capped by the pair's own gm ro.

## Chopped-path gain ratio short of 2000

With the integrator at its budgeted 4 uA its transconductance, and so the chopped path's gain
ratio gm3 R3 gm_int / gm1, stayed well under 2000. The integrator tail was raised to 6 uA and
its pair widened to W=120 L=4. The design budget is therefore about 19.1 uA, 1.6 uA above the
plan's 17.5 uA and still under the specification's 26 uA. The supply bench reads 16.7 uA at tt.

## Chopped path open at the operating point

The first clock sources started with both phases low for the first dead time. The operating
point then had chop_out open, the integrator's inputs floated, and the transient began with the
integrator at a rail and took milliseconds to recover. The clocks now start in phase 1, so the
operating point is solved with the chopped path connected.

## False and unsettled operating points

Under the sign-off header the operating point of the whole amplifier (supply bench, scratch,
ideal-bias) put the gm_stage source node at -1.8e9 V and a stage output at 2.46 V. res_xhigh_po's resistance has a voltage
coefficient that turns negative far outside the rails, and ngspice's gmin stepping found that
branch. Later, with gmin stepping off, an operating point that source stepping could not find
fell back to ngspice's default 10 us transient, which left the integrator near a rail. In the
sign-off run the settle bench at slow_cold then started unsettled and read a gain error of
3.7 %. These changes
keep every bench on the real, settled solution:

- Every block carries a `.nodeset` on its internal nodes, and each closed-loop bench seeds
  out and inn, so that direct iteration usually converges without any stepping.
- The configuration turns gmin stepping off and lengthens the transient fallback to 1 ms
  (`optran 1 0 1 100n 1m 0`), long enough for the integrator to settle with the clocks held.
- A bench that follows an `op` with another analysis calls `reset` first. An operating point
  solved from an earlier solution by source stepping landed on the false branch again (the
  cmfb bench read 68 degrees instead of 97 at slow_cold, and in a sign-off run an offset
  transient at slow_cold stalled at its first point).
- The integrator bench finds its output range from fresh operating points at fixed wideband
  offsets instead of a DC sweep, whose continuation failed near the integrator's limits.

Each bench checks the gm_stage source nodes against the rails and prints an `error:` line and
no figure when they lie outside, so a false solution fails its row instead of passing with
nonsense figures.

## Start-up pull-ups in a bad model bin

The bias start-up first used pfet_01v8 W=0.42 L=20. The kit's bin for that size has a negative
Pclm at ss, which ngspice rejects unless `ngbehavior=hsa` is set. The pull-ups are now
W=0.55 L=20, a clean bin with less leakage.

## Waveform rows with equal times

The gain100 waveform (scratch, ideal-bias) failed to read because two rows printed the same
time. ngspice takes very
small steps at clock breakpoints, and 11 significant digits could not tell them apart. The decks
now write 15 digits.

## Noise estimate counting the integrator at 20 kHz

The first noise bench referred all of the gm_stage output noise to the input and read
244 nV/rtHz (scratch, ideal-bias). Half of that power came from the integrator's own devices, whose noise the frozen
bench refers through Cint at 20 kHz. In the chopping amplifier that noise is referred at the
signal frequency, 100 Hz, where it is 200 times smaller. The bench now sums only the chop_in,
gm_stage and chop_out devices (crisp_chop.noise), which read 155 nV/rtHz on the same design
before the degeneration's 4kTR was added. The sign-off run of 2026-12-23 reads 159 nV/rtHz at tt
with it, still above the 80 nV/rtHz stretch row.

## Cp read through the common-mode loop

The first cp bench probed one gm_stage output with an AC current and read 77.7 fF (scratch,
ideal-bias), over the 75 fF that the R3 budget allows. The PMOS cascodes were narrowed and the common-mode sense
devices went from W=2 to W=1, and later resizing moved the figure between 57 fF and 184 fF (scratch runs on
the real bias) in ways that did not follow the devices' own capacitances. The cause was the probe. A current into
one output is half common mode, and the common-mode loop's response to it read as capacitance.
The bench now drives the two outputs with equal and opposite currents, as a chop_out swap does,
and reads a flat capacitance from 1 kHz to 10 MHz (51.7 fF at tt in a scratch sweep for the
cascode sizes of that run).

## gm3 R3 short at fast_hot

With the first cascode sizes the loop bench read gm3 R3 = 655 and a gain ratio of 680 at
fast_hot, against 1500 and 2000. The gm_stage stack (pair, PMOS cascode, NMOS cascode, load)
has only 0.83 V between the pair's source and ground at fast_hot, because the input common mode
is 0.3 V and the threshold voltages are low. The PMOS cascode kept 0.21 V against a Vdsat of
0.13 V, and its gm ro fell to 27. These first figures come from a sign-off run. Each attempt
below was one loop-bench run at fast_hot, phase 1, scratch, on the real bias, with gm3 R3 as the
figure:

| attempt | change | gm3 R3 at fast_hot |
|---|---|---|
| 1 | PMOS cascodes W=24 L=2 | 775 |
| 2 | PMOS cascodes W=24 L=4 and pair W=80 L=4 | 919 |
| 3 | output common mode lowered by a narrower vcm follower (W=2) | 892, and tt fell to 1232 |
| 4 | follower W=8, vcn shift 0.07 V, loads W=24 L=8 | 1262 |
| 5 | NMOS cascodes back to W=8 L=2 | 1500 |
| 6 | PMOS cascodes W=48 L=8 | 1924 |
| 7 | follower W=16, which centres the outputs between both cascodes' limits | 2052 |

The design carries the sizes of attempt 7. Long cascodes gain intrinsic gain without asking for
more headroom, and the lower vcn shift and wider loads leave the NMOS side enough room to lower
the output common mode at fast_hot.

## Planted fault read as a measurement error

The chop_out wrong-phase fault latches the output, and the gain100 waveform then shows an output
step of the opposite sign to the input step. The gain measurement refused such a step as
invalid, so the faulted run printed no figure, and the sign-off counted the fault as not caught
(sign-off run, faults check). The gain measurement now reports an inverted step as a gain error
below -100 %, which fails the gain_100 row. The settling measurement still refuses an inverted
step, because a settling time has no meaning for one.

## gm3 R3 short at fast and hot with low supply

The crossing run at ff, 1.62 V, 85 C (`signoff sim corners/crossings.toml loop --corner
fast_hot_low --at phase=1`, schematic) read gm3_r3 = 1242 and gain_ratio = 1244 with the
telescopic gm stage, against 1500 and 2000. The stack from the pair's source to ground had
0.77 V for four devices, and each sat near twice its Vdsat (pair 0.176 V, PMOS cascode 0.211 V,
NMOS cascode 0.175 V, load 0.207 V), so their intrinsic gains were only 32 to 51. The pair's
source sits lower at low supply because its body at vdd raises its threshold less.

The pair now folds into NMOS sinks in strong inversion. NMOS cascodes carry the signal up to the
outputs and PMOS cascoded loads sit on top, so the pair's drains stay near 0.36 V whatever the
supply. The first folded cut put its output common mode at 0.39 V, left the NMOS cascodes 0.12 V
and read gm3_r3 = 705 at the same crossing (scratch). vcn was then raised by a narrow, long diode
on 500 kohm, the NMOS cascodes became regular Vt, and the reading rose to 7161 (scratch). The
rows gain_ratio_low_supply and gm3_r3_low_supply now hold both budgets at 1.62 V at every corner.

## False operating points through res_xhigh_po

After the fold, the loop bench at ff, 1.62 V, 85 C put the gm stage's source node at -2.2e9 V.
Direct iteration converged there without any stepping, and nodesets at the real solution's own
values only moved it to another false point (tail 2.64 V, source 2.22 V). At tt direct iteration
failed within its 100 iterations, and with 1000 it converged to a source node at -1.8e9 V
(scratch runs of the generated loop deck). A transient operating point from zero state
(`optran 0 0 0`) found the real point in the loop bench, but the false branch in the cp bench
(tail at -6.1 kV). The kit fits res_xhigh_po's body with a voltage coefficient that turns its
resistance negative above about 76 V across a 5 um body, and nothing in the circuit bounded the
tail and source nodes below vss, so both the Newton steps and the transient's first steps could
reach that branch.

Three reverse-biased n+ diodes now clamp the tail and the two source nodes below vss. Above, the
PMOS junctions to the n-well at vdd already bound them. No solution can then place tens of volts
across a body, and the same runs found the real point at every corner and crossing. The
diodes leak under 2 pA at ff and 85 C with 1 V across them (scratch, one diode). Every bench still checks the source nodes against the rails and
prints an error instead of a figure, and the crossing runs and the 100-seed sweeps record that
no seed landed outside them.

## Degeneration mismatch in the gm stage's offset

The first folded stage read a worst ripple of 7.24 mV over ten seeds at tt
(`signoff sim signoff/crisp_chop.toml offset --corner tt`, schematic). Most of the gm stage's
offset came from its degeneration resistors, whose kit mismatch is 3.5 % at w=0.35 l=5, or
1.9 mV at the 55 mV drop. The resistors became w=1.41 l=24.8 at the same value, the top loads
W=4 L=16 and the pair W=160 L=8. The attempts and their figures are in the note *Noise and
ripple*.

## cp bench with the input chopper open

The cp bench held every clock low so that chop_out stayed open, which also opened chop_in and
left the pair's gates without a DC path. A transient operating point (scratch) then diverged on
the floating gates. The bench now holds chop_in in phase 1 on clocks of its own and leaves only
chop_out open, so the stage works as it does in the amplifier.

## Start-up bench loads

The startup bench loaded the bias with copies of the blocks' devices, which a resize in a block
would leave behind. It now runs two whole amplifiers, one on the ramped supply and one on a
steady supply, and senses each reference through a unit copy on pbias. With the real loads,
start_us at tt after a 1 us ramp rose from 1.93 us to 5.2 us
(`signoff sim signoff/crisp_chop.toml startup --corner tt --at ramp=1u`, schematic).

## Model step read with a smeared edge

The model's testbench first wrote one row a step, 50 ns after each grid point, so the file drew
the 50 mV input step as a 100 ns ramp across the clock edge at 400 us. The period averages then
put 12.5 uV of the step into the window before it, and the model's gain error read 0.025 %
against the transistors' 0.0005 %. The testbench now writes a row on each side of the step, 2 ps
apart. The gain error reads 0.0006 % at tt and the settling time is unchanged at 565.8 us
(Icarus run of model/tb_step.sv with the tt parameters of the sign-off run of 2026-12-23).

## Block decks that disagreed with the loop bench

The first model decks read Cp at 50.8 fF, against the cp bench's 40.9 fF, because they held the
common mode of both stage outputs and so read the common-mode loop's response as capacitance.
The swap deck now holds only their difference. At ngspice's default tolerance two slow_cold runs
gave gm3 0.3 % apart, and at reltol=1e-5 the sweeps fell back on the transient solve and read a
gm-stage offset of -2.1 mV at a nominal corner. The decks now run at reltol=1e-4, start each
sweep from the held operating point and refuse a log that shows the transient fallback. The
kit's mismatch draw at a seed depends on every device in a deck, so the held deck repeats the
amplifier deck's instances in the same order. With these fixes the block figures predict the
loop bench's fz within 1 % and its frozen gain ratio within 0.2 % at every corner (model bench
runs of 2026-12-23 at tt, slow_cold and fast_hot against the loop bench of the sign-off run of
the same day, both with chop_core extracted).

## DC sweeps of the swing and common-mode benches

DC sweeps of the output swing and the input common mode needed source stepping at nearly every
point at slow_cold, fell back on transient operating points and once found a false one, which
the rail check refused. Both benches now ramp slowly with the choppers held. The upper
common-mode edge at slow_cold moves by about 15 mV between ramp rates of 1 and 0.0625 V/s
(scratch `signoff sim` runs of the cmrange bench at slow_cold, 2026-12-23, chop_core
extracted), which doc/characterization.md states. At fast_hot the common-mode limits still hold where the ramp
stops, 0.1 V below vdd, because a starved pair's source rises a few tens of uV above vdd there
and the rail check refuses any point above vdd. That cell stays an error in
doc/characterization.md; its bound is quoted in the datasheet. With the rail-to-rail input the
rail check allows 0.1 V beyond the rails and the ramps run 0.2 V past both rails; the limits then
held over the whole ramp at every corner (`make characterize` of 2026-12-24), so every
common-mode cell reads as an error that names the end of the ramp.

## Spectrum run refused by signoff sim

`make spectrum` first asked `signoff sim` for one mismatch sample, which it refuses (it draws
none or two or more). The script now asks for at least two and reads sample 1.

## Rail-to-rail input: switch reference from a local diode

The first current switches took their gate from the input stage's own PMOS cascode bias, a
strong-inversion diode whose level moved from vdd - 0.83 V at slow_cold to vdd - 0.53 V at
fast_hot. At slow_cold the switch then took part of the tail with the input at 0 V, and the
hand-over point moved by 0.3 V over the corners (loop bench in a scratch copy, schematic,
common mode swept from 0 V to vdd). The switches now share one reference from the bias block,
vsw, a unit PMOS diode under a 450 kohm res_high_po from vdd. Each switch has the diode's current
density at half its tail, so the tail splits evenly when the tail node sits about 0.25 V below
vdd at every corner, whatever the PMOS threshold.

## Rail-to-rail input: offset at 0 V following the gm stage's own offset

With the first complementary stages the offset at 0 V input at fast_hot read up to 18.9 uV over
ten seeds, against 2.4 uV at 0.3 V, and it grew with each seed's ripple, that is with the gm
stage's own offset (`signoff sim signoff/crisp_chop.toml offset --corner fast_hot --samples 10
--at common=0`, scratch copy, schematic). At 0 V the gm stage's PMOS pair had only 0.15 V
between its source and the fold node, which the sinks hold near 0.43 V at fast_hot because they
run deep in strong inversion. Three attempts were run in scratch copies:

| attempt | change | pair's Vsd at 0 V, fast_hot | worst offset of ten seeds | noise estimate at tt |
|---|---|---|---|---|
| 1 | NMOS cascodes W=1 | 0.25 V | 2.5 uV (three seeds) | not run; gm3 R3 fell to 1169 at 1.62 V input at fast_hot |
| 2 | pair W=80 L=16, same area | 0.23 V | 7.9 uV | 144.7 nV/rtHz, 11 % over |
| 3 | pair W=113 L=11.3 and NMOS cascodes W=4 | 0.22 V | 6.1 uV | 135.2 nV/rtHz, 4 % over |

The design carries attempt 3. The longer pair runs in moderate inversion, whose higher Vsg lifts
its sources, and the narrower cascodes lower the fold nodes by about 30 mV, which keeps the
sinks saturated at slow_cold. The noise figures are schematic runs of the noise bench against
129.9 nV/rtHz for the first complementary stage in the same kind of run.

## Rail-to-rail input: drawn core short of gm3 R3 at vdd

The first gm stage fed the whole switched current to each top node, so that the sinks would
carry the same current at every common mode. With the input at vdd the NMOS cascodes then carry
1.7 uA instead of 0.22 uA, their Vgs rises and the fold nodes fall to 0.31 V at fast_hot, where
the sinks need 0.35 V. The schematic still read gm3 R3 = 2343 there, but the drawn core, whose
cascodes are W = 1 fingers, read 982 and a gain ratio of 1166 (loop bench at fast_hot, input at
vdd, chop_core extracted). Feeding half the switched current into the fold nodes kept the
cascodes' current constant, but it left the top nodes so low that the NMOS pair lost its Vds at
fast_hot and the top sources lost theirs at slow_cold, where the chopped path stopped (gm3 R3
near zero above 0.9 V input; scratch copy, schematic). The top sources now carry three quarters
of the switched current, so the cascodes carry a quarter more at vdd and the common-mode loop
absorbs the rest in the sinks. The drawn core reads gm3 R3 of 2245 to 2373 and a gain ratio of
2651 to 2904 with the input at vdd over the three corners (loop bench, chop_core extracted,
before the sign-off run).

## Rail-to-rail input: summing branches starved at vdd

The fresh review of the new netlists found the input stage's summing branches carrying 75 nA at
slow_cold with the input at vdd, where mismatch cut them off on some seeds and the held-phase
UGF fell to 10 kHz. The tracking sources had 0.22 V across them against 0.81 V on their diode,
so they delivered 0.74 uA of the 1.0 uA that their NMOS device drew. They now carry three
quarters of the switched current from a device three times wider at the same density, and the
PMOS cascode bias sits about 50 mV lower, so each branch keeps 0.39 uA there
(loop bench with the cascodes' currents printed, scratch copy, schematic). With the NMOS pair's
signal no longer shared with the top sources, gm1 at vdd rose 24 % over its 0.3 V value at tt,
because the lvt NMOS pair has the higher gm/Id. The NMOS tail now copies 0.8 of the switched
current, and UGF stays within -3 % and +7 % of its 0.3 V value from 0 V to vdd at every corner
(same runs).

## Rail-to-rail input: model block sweeps at slow_cold

The first sign-off run of the complementary stages gave no model_settling figure at slow_cold,
because the wideband and chopped block decks' DC sweeps of the differential input fell over to
the transient fallback on 5 and 6 points, which the model bench refuses (`signoff run
signoff/crisp_chop.toml`, 2026-12-23). Past a few tens of mV the folded input stage's output
cascode cuts off, so its fold node floats on the pair's triode edge, and Newton's method found no
path there from the point before. Finer steps made it worse: at 10 mV the wideband deck fell over
on all 31 points and ran for 6.5 minutes (scratch run of the generated deck). Both decks now ramp
the input over 1 ms with the nodes held and read the end of the ramp. The wideband deck then runs
in 4 s with no fallback and reads a mean clip current of 1.18 uA at slow_cold, and the model
settles within 3.1 %, 0.7 % and 2.9 % of the transistors at slow_cold, tt and fast_hot
(`signoff sim signoff/crisp_chop.toml model` at each corner, chop_core extracted).

The same cut-off limits the input stage's output current in one direction to the branch current,
0.5 uA at tt, against the whole tail in the other. The model's tanh clip takes each limit on
its own side (design review, case T7).

## Rail check copied into every deck

With the NMOS pairs the rail check's inputs grew from two nodes to six, and each of the twenty
decks that include benches/rail_check.sp set all six itself, 30 copies of the same six lines,
which a rename in gm_stage would have to find in every one. The check had no test of its own for
a node that a deck failed to read. The check now reads the six nodes itself from the instance
path that the deck names once (`set rail_core = xdut.xcore`), and prints an error when the deck
names no instance or a node cannot be read. Scratch runs of the cp bench's generated deck at tt
printed each error, with the path removed and with a wrong path, and gave the unchanged
cp_ff = 37.76 fF with the right one; `signoff sim` of the offset, cp, cmfb and model benches at
tt (2026-12-24, chop_core extracted) gave the tt figures of the sign-off run for cp, cmfb_pm and
model_settling (37.8 fF, 93.9 deg, 0.731 %), and 0.42 uV of offset on nominal devices.

## Rail-to-rail repairs: supply over 26 uA with the input at vdd

With the input at vdd both stages fed a tracking diode at 0.25 and two tracking top sources at
0.75 of the switched current each, all drawn afresh from vdd, so the supply read 28.7 uA at tt
against 20.3 uA at 0.3 V. The top sources only have to carry what the NMOS pair takes from each
fold node and a small margin. In the gm stage the NMOS tail now takes 0.75 of the switched
current, the tracking diode a sixth, and each top source 0.41 against the 0.39 that its NMOS
device draws. The top sources are 8 um long for output resistance and wide enough to stay
saturated with 0.26 V across them at slow_cold. In the input stage the tracking diode takes 0.073
of the switched current and each source 0.41 against 0.42. The smaller NMOS tail lowered gm3 at
vdd, so the NMOS degeneration was shortened from 24.8 um to 18.6 um. The supply now reads
20.4 uA, 22.5 uA and 25.1 uA at tt at 0 V, the hand-over and vdd (`signoff sim
signoff/crisp_chop.toml supply` at every corner, chop_core extracted, 2026-12-24). The schematic
reads 24.4 uA at vdd. The drawn core splits the devices into fingers of other widths (1 um for
the tail mirror, 5 um and 6.5 um for the tracking diode and sources), which fall in other model
bins than the schematic's single devices. Whether that sets the 0.7 uA difference was not
checked.

## Rail-to-rail repairs: gm stage at ff, 1.62 V, 85 C with the input at vdd

At ff, 1.62 V, 85 C with the input at vdd the gm stage's fold nodes sat near the sinks' triode
edge, and the gain ratio read 1849 against 2000 (gm3 R3 1658). The PMOS cascodes, once 8 um wide
and 2 um long, are now 4 um by 4 um, so their Vsg lifts the top node and leaves the NMOS pair
0.17 V at vdd in at that crossing while the loads keep 0.26 V at slow_cold. The sign-off run of
2026-12-24 reads a gain ratio of at least 2815 and gm3 R3 of at least 2757 at 1.62 V at every
corner and common mode (rows gain_ratio_common_mode_low_supply and gm3_r3_common_mode_low_supply,
chop_core extracted).

## Rail-to-rail repairs: drawn core not a mirror image

The redrawn chop_core left 0.9 mV to 1.3 mV of ripple on nominal devices, because its extracted
nets were not mirror images (15.4 fF from foldp to vss against 8.8 fF from foldn). It is now
drawn mirror-symmetric about its axis. Two slips were met on the way. The NMOS tail mirror in
2 um fingers would give the tail nine fingers, which cannot split evenly about the axis, so the
mirror uses 1 um fingers in two rows (24, 18 and 4 fingers for the steer diode, the tail and the
tracking copy). The first row of PMOS cascodes put outn beside topn but outp beside nothing like
it, 1.83 fF against 0.61 fF; the drains moved to the outer columns, so that each top node faces its
partner and each output faces a dummy. The extracted pairs now match within about 1 % (foldp
16.48 fF to vss against foldn 16.30 fF), and the nominal ripple reads 0.004 mV to 0.007 mV at
every corner at 0 V, 0.3 V and vdd (sign-off run of 2026-12-24 and `signoff sim
signoff/crisp_chop.toml offset --samples 0` at 0.3 V).

## Rail-to-rail repairs: operating points through the transient fallback

At slow_cold the offset and settle benches found their operating point only through ngspice's
transient fallback, after direct iteration and source stepping failed, and the integrator was
still moving when it handed over. Dynamic gmin stepping now runs ahead of source stepping in both
configurations, and every run of the sign-off of 2026-12-24 completed it, with none reaching the
fallback. The clamp diodes on the gm stage's degenerated nodes bound them below vss, and the rail
check refused a scratch deck whose gm-stage tail was held at -5 V.

## Rail-to-rail repairs: a shorter offset run

A shorter offset run was tried first to cut the sign-off's CPU time. It failed, because each
mismatch seed's chopped steady state is reached through the doublet's slow tail, which needs
most of 2 ms at slow_cold: at 1.0 ms one seed's offset was still 12 uV from its 2 ms figure.
The step limit was raised from 20 ns to 100 ns instead, which moved no figure by more than
0.01 uV or 0.001 mV (doc/offset_window.md).
