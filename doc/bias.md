# Bias reference

The bias block sets every current in crisp-chop. It is a beta-multiplier reference. An NMOS pair at a current-density ratio of about 4.5 puts a 55 mV Vgs difference across a 110 kohm res_high_po resistor (w=0.35, l=110), and a PMOS mirror closes the loop. The unit device is a pfet_01v8_lvt of W=2 L=4 with its body at vdd, and it carries 0.5 uA at tt. Every block copies pbias with multiples of that device. The block also produces the three gate voltages of the gm stage's fold and output side, and it contains its own start-up circuit.

## Ports

The levels are schematic figures of the bias from the startup bench's steady amplifier in the sign-off run of 2026-12-23 (`signoff run signoff/crisp_chop.toml`, chop_core extracted).

| Port | Level at tt | Drives |
| --- | --- | --- |
| vdd, vss | 1.8 V, 0 V | supply |
| pbias | 1.150 V | PMOS mirror gates: input tail W=12 L=4, output source W=20 L=4, gm tail W=12 L=4, CMFB tails 2 x W=2 L=4, gm top loads 2 x W=4 L=16, integrator tail W=24 L=4, about 200 fF of wire |
| vcn | 0.938 V | the two NMOS cascode gates of the gm stage (nfet_01v8 W=8 L=2), which set its fold nodes near 0.36 V |
| vcp | 0.858 V | the two PMOS cascode gates of the gm stage (pfet_01v8_lvt W=8 L=2) |
| vcm | 0.566 V | the two CMFB reference gates of the gm stage (pfet_01v8_lvt W=1 L=1), and so the gm stage's output common mode |

## How it works

The vcn branch is a half-unit copy of pbias (about 0.28 uA) into a narrow, long nfet_01v8 diode (W=0.42 L=8) on a 500 kohm res_high_po. The diode runs in strong inversion, so its Vgs exceeds the wide cascodes' Vgs and follows their threshold over temperature, and the resistor adds about 0.14 V. The gm stage's fold nodes therefore sit 0.29 V to 0.43 V above vss over the corners.

vcm follows vcn down through a wide lvt source follower (W=16 L=1) biased at about 30 nA (design value) by a mirror of the NMOS diode. Because vcm moves with vcn, the NMOS cascodes keep their Vds when the outputs sit at vcm.

vcp is the gate of a narrow, long pfet_01v8_lvt diode (W=0.42 L=8) that carries a copy of the NMOS diode's current (about 0.28 uA). Its Vsg exceeds the wide PMOS cascodes' Vsg by the headroom that the gm stage's top loads need.

The start-up senses the reference through ngate. While the loop is off, three long pfet_01v8 pull-ups (W=0.55 L=20 each, gates on vcn) raise the node kick, and xmn_kick then pulls pbias down into ngate. Once ngate rises, xmn_sense pulls kick low and the start-up lets go. The pull-ups then carry only a small standing current, which flows from vdd to vss through xmn_sense and never enters the loop.

## Operating point

These figures come from the startup bench in the same sign-off run and are read from its steady amplifier. The runs at ramp=1u and ramp=1m give the same figures. The supply current is the whole steady amplifier's, with its feedback network and the sensing copy.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Unit-copy current, iwork_ua (uA) | 0.511 | 0.371 | 0.680 |
| Amplifier supply current, iq_ua (uA) | 18.32 | 12.85 | 24.69 |
| pbias_v (V) | 1.150 | 0.822 | 1.454 |
| vcn_v (V) | 0.938 | 0.924 | 0.963 |
| vcp_v (V) | 0.858 | 0.603 | 1.095 |
| vcm_v (V) | 0.566 | 0.479 | 0.649 |

The current moves with temperature because the Vgs difference is proportional to absolute temperature, and it also follows the resistor corner. All three corners stay well inside 0.5 to 2 times the 0.5 uA design value.

## Start-up

The startup bench ramps vdd from 0 V to the corner's supply over `ramp` under a whole amplifier in gain 100. It then prints `start_us`, the time after the end of the ramp at which the current of a unit copy on pbias enters 1 % of the working-state current for good. The working-state current is not the final value of the same ramp. It comes from a second amplifier on a steady supply, whose operating point is solved from its nodesets. Without this, a reference stuck at zero current would appear settled at once. If that current lies outside 0.25 to 1 uA, or if the ramped copy ends outside the 1 % band, the bench prints a line starting with `error:` and no `start_us`. A reference that settles before a slow ramp ends counts as 0. The limit is 100 us.

These figures come from the same sign-off run.

| Corner | start_us at ramp=1u | start_us at ramp=1m |
| --- | --- | --- |
| tt | 5.45 | 0 |
| slow_cold | 21.52 | 0 |
| fast_hot | 4.47 | 0 |

At ramp=1m the current enters the band at about 0.95 ms, before the ramp ends.

## Dead-reference test

To check that the bench catches a reference that never starts, xmp_pull1 to xmp_pull3, xmn_sense and xmn_kick were deleted from a scratch copy of the bias, and the startup bench was run on it with `signoff sim signoff/crisp_chop.toml startup` in a scratch copy of the project (chop_core extracted, every corner and both ramps).

| Corner | Ramp | Result |
| --- | --- | --- |
| slow_cold | 1u | `error: the ramped reference ends 0.999946 away from its working current`, no start_us |
| slow_cold | 1m | `error: ... 0.999944 away ...`, no start_us |
| tt | 1u | start_us = 32.2 |
| tt | 1m | start_us = 0 |
| fast_hot | 1u | start_us = 7.41 |
| fast_hot | 1m | start_us = 0 |

At slow_cold the ramped loop stays at zero current, and the bench fails the row as it should. In every run the steady amplifier still found its working state. Note that at tt and fast_hot the loop without start-up leaves the zero state anyway in simulation. A start-up check at tt alone would therefore not show a missing start-up.

## Resistors

The resistors bench (`signoff sim signoff/crisp_chop.toml resistors --corner tt`, kit devices alone) drives each resistor with 0.1 V at -40, 27 and 85 C.

| Resistor | -40 C | 27 C | 85 C |
| --- | --- | --- | --- |
| res_xhigh_po w=1.41 l=24.8, gm-stage degeneration (kohm) | 36.677 | 36.681 | 36.671 |
| res_high_po w=0.35 l=1950, Rz (Mohm) | 1.8858 | 1.9411 | 2.0062 |
| res_high_po w=0.35 l=110, bias loop (kohm) | 107.28 | 110.41 | 114.09 |
| res_high_po w=0.35 l=500, vcn shift (kohm) | 484.24 | 498.43 | 515.13 |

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
