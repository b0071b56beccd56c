# Bias reference

The bias block sets every current in crisp-chop. It is a beta-multiplier reference. An NMOS pair at a current-density ratio of about 4.5 puts a 55 mV Vgs difference across a 110 kohm res_high_po resistor (w=0.35, l=110), and a PMOS mirror closes the loop. The unit device is a pfet_01v8_lvt of W=2 L=4 with its body at vdd, and it carries 0.5 uA at tt. Every block copies pbias with multiples of that device. The block also produces the two gate voltages of the gm stage's output side, and it contains its own start-up circuit.

## Ports

The levels are schematic figures from the startup bench's steady copy in the sign-off run of 2026-12-23. The 55 mV across the resistor is read from the operating point of the offset bench in the same run.

| Port | Level at tt | Drives |
| --- | --- | --- |
| vdd, vss | 1.8 V, 0 V | supply |
| pbias | 1.150 V | PMOS mirror gates, all L=4: input tail W=12, output source W=20, gm tail W=12, CMFB tails 2 x W=2, integrator tail W=24, about 200 fF of wire |
| vcm | 0.361 V | the two CMFB reference gates of the gm stage (pfet_01v8_lvt W=1 L=1) |
| vcn | 0.698 V | the two NMOS cascode gates of the gm stage (nfet_01v8_lvt W=8 L=2 over nfet_01v8 W=24 L=8 loads) |

## How it works

The vcn branch is a half-unit copy of pbias (about 0.28 uA) into a regular-Vt nfet_01v8 diode (W=1 L=2) that sits on a 250 kohm res_high_po. The diode's Vgs falls with temperature at about the same rate as the cascode's Vgs, and the resistor adds 0.07 V. The cascode loads therefore keep about 0.2 V of Vds at every corner.

vcm follows vcn down through a wide lvt source follower (W=16 L=1) that is biased at about 30 nA (design value) by a mirror of the NMOS diode. Because vcm moves with vcn, the NMOS cascode keeps its Vds when the outputs sit at vcm. vcm still rises by about 0.08 V from slow_cold to fast_hot, and the gm_stage's long PMOS cascodes are sized to work with the 0.26 V that this leaves them at fast_hot (see the design notes).

The start-up senses the reference through ngate. While the loop is off, three long pfet_01v8 pull-ups (W=0.55 L=20 each, gates on vcn) raise the node kick, and xmn_kick then pulls pbias down into ngate. Once ngate rises, xmn_sense pulls kick low and the start-up lets go. The pull-ups then carry a standing current of 7.6 nA at tt, 0.1 nA at slow_cold and 41 nA at fast_hot. This current flows only from vdd to vss through xmn_sense, so it never enters the loop.

At tt the block draws 1.10 uA of its 1.5 uA budget.

## Operating point

These figures come from the startup bench in the sign-off run (`signoff run signoff/crisp_chop.toml`, schematic) and are read from its steady copy. The runs at ramp=1u and ramp=1m give the same figures.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Unit-copy current, iwork_ua (uA) | 0.511 | 0.371 | 0.680 |
| Block supply current, iq_bias_ua (uA) | 1.099 | 0.784 | 1.522 |
| pbias_v (V) | 1.150 | 0.822 | 1.454 |
| vcm_v (V) | 0.361 | 0.318 | 0.401 |
| vcn_v (V) | 0.698 | 0.734 | 0.673 |
| Cascode load Vds, load_vds_v (V) | 0.205 | 0.191 | 0.217 |

The current moves with temperature because the Vgs difference is proportional to absolute temperature, and it also follows the resistor corner. All three corners stay well inside 0.5 to 2 times the 0.5 uA design value.

## Start-up

The startup bench ramps vdd from 0 V to the corner's supply over `ramp`. It then prints `start_us`, the time after the end of the ramp at which the unit-copy current enters 1 % of its working-state current for good. The working-state current is not the final value of the same ramp. Instead, a second, independent copy of the bias on a steady supply is brought into its working state by a `.nodeset`. Without this, a reference stuck at zero current would appear settled at once. If that current lies outside 0.25 to 1 uA, or if the ramped copy ends outside the 1 % band, the bench prints a line starting with `error:` and no `start_us`. A reference that settles before a slow ramp ends counts as 0. The limit is 100 us.

These figures come from the same sign-off run.

| Corner | start_us at ramp=1u | start_us at ramp=1m |
| --- | --- | --- |
| tt | 1.93 | 0 |
| slow_cold | 12.57 | 0 |
| fast_hot | 2.63 | 0 |

At ramp=1m the current enters the band at about 0.95 ms, before the ramp ends.

## Dead-reference test

To check that the bench catches a reference that never starts, xmp_pull1 to xmp_pull3, xmn_sense and xmn_kick were deleted from a scratch copy of the bias, and the startup bench was run on it with `signoff sim signoff/crisp_chop.toml startup` in a scratch copy of the project (schematic, every corner and both ramps).

| Corner | Ramp | Result |
| --- | --- | --- |
| slow_cold | 1u | `error: the ramped reference ends 0.999747 away from its working current`, no start_us |
| slow_cold | 1m | `error: ... 0.999787 away ...`, no start_us |
| tt | 1u | start_us = 13.2 |
| tt | 1m | start_us = 0 |
| fast_hot | 1u | start_us = 4.56 |
| fast_hot | 1m | start_us = 0 |

At slow_cold the loop stays at zero current (0.09 nA in the ramped copy), and the bench fails the row as it should. In every run the steady copy still found its working state, so the nodeset does not depend on the start-up. Note that at tt and fast_hot the loop without start-up leaves the zero state anyway in simulation. A start-up check at tt alone would therefore not show a missing start-up.

## Resistors

The resistors bench (`signoff run signoff/crisp_chop.toml`, tt, schematic) drives each resistor with 0.1 V at -40, 27 and 85 C.

| Resistor | -40 C | 27 C | 85 C |
| --- | --- | --- | --- |
| res_xhigh_po w=0.35 l=5, gm-stage degeneration (kohm) | 36.661 | 36.666 | 36.650 |
| res_high_po w=0.35 l=1950, Rz (Mohm) | 1.8858 | 1.9411 | 2.0062 |
| res_high_po w=0.35 l=110, bias loop (kohm) | 107.28 | 110.41 | 114.09 |
| res_high_po w=0.35 l=250, vcn shift (kohm) | 242.60 | 249.70 | 258.05 |

ngspice drops the temperature coefficient of res_xhigh_po, whose body is a behavioral resistor, so its three values are equal. res_high_po keeps its own coefficient, about +0.05 %/C. Any figure that relies on the xhigh resistor's drift over temperature is therefore not simulated.

## Problems found and fixed

The figures in this table come from startup-bench runs (`signoff sim`, schematic) on the bias as it stood at each step.

| Problem | Cause | Fix |
| --- | --- | --- |
| The top level did not match the bias | crisp_chop.sp instantiates bias with pbias, vcm and vcn, and the first cut had only pbias | vcm and vcn outputs added |
| The start-up drew 59 nA at tt and 186 nA at fast_hot | Its pull-ups had their gates on ngate, so they saw 1.3 to 1.5 V of Vsg in the working state | Gates moved to vcn, three L=20 devices in series (7.6 nA at tt and 41 nA at fast_hot at W=0.42, since widened to W=0.55 to leave a bad model bin). xmn_sense was cut from W=16 to W=2, which also brought start_us at tt from 4.5 to 2.8 us |
| The load Vds rose from 0.20 to 0.29 V between slow_cold and fast_hot, leaving 0.11 V on the cascode | The first vcn tried was an lvt cascode replica on a resistor, and that resistor drop is proportional to absolute temperature | Regular-Vt diode whose Vgs tracks the cascode's, with only 0.1 V from the resistor |
| vcm fell from 0.46 to 0.35 V between slow_cold and fast_hot, leaving about 0.1 V on the cascode | The first vcm tried was a grounded lvt diode, whose Vgs falls with temperature | vcm follows vcn through a source follower |
| ngspice stopped with `Fatal: Pclm = ... is not positive` for pfet_01v8 W=0.42 L=20 at ss | The kit's model bin for W=0.42 L=20 has a negative Pclm at ss, which ngspice rejects unless `ngbehavior=hsa` is set | Pull-ups widened to W=0.55, a clean bin. For a hand run of a signoff deck, copy `build/signoff/NAME/spice/.spiceinit` into the run folder |
