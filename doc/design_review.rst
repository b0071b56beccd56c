Design review
=============

The plan was read for faults before any circuit was drawn, and read again once the blocks
existed, once the corners were crossed and once the gm stage was folded. Each row below is a case
that failed, how the design answers it, and the bench or run that shows the answer. Unless a row
names another run, figures come from the sign-off run of 2026-12-23
(``signoff run signoff/crisp_chop.toml``), with chop_core extracted from its layout and every
other block simulated from its schematic.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Rz loads the integrator into n1, which the main loop holds still, so the chopped path's
       low-frequency gain over the wideband path is only gm3 R3 gm_int / gm1, about 500 with the
       first currents. A 6 mV wideband offset then leaves 12 uV.
     - gm_stage cascoded on both sides (now folded, case C1) and the integrator raised to 6 uA.
       The ratio is 10513 at tt, 11308 at slow_cold and 8901 at fast_hot with the choppers
       frozen.
     - ``loop`` prints ``gain_ratio`` at every corner, held above 2000 by a row of the project's
       own configuration, also at 1.62 V; the offset row over 10 seeds at every corner (worst
       2.75 uV).
   * - S2
     - Without loads ahead of chop_out, the sinks' mismatch lands in the offset undivided.
     - The fold sinks with their common-mode feedback and the PMOS top loads sit inside
       gm_stage, ahead of chop_out, and a matching capacitor sits on the integrator's
       non-inverting input.
     - Offset row over seeds; ``cmfb`` prints the common-mode loop's phase margin (92 to 97
       degrees).
   * - S3
     - chop_out swaps each side's capacitance Cp every half period, which acts as a resistance
       across the integrator's inputs and caps R3.
     - Cp held below 75 fF (case R1 below). ``cp`` reads 40.5 to 41.4 fF with chop_core
       extracted and an estimated 15 fF wire to chop_out, so 1 / (4 fchop Cp) is at least
       302 Mohm.
     - ``cp`` prints ``cp_ff`` and the resistance limit at every corner, held by a row in both
       configurations; the offset row with the extracted core at every corner and seed.
   * - S4
     - At fast_hot a PMOS pair with its body at its source falls into triode.
     - Both pairs' bodies at vdd. The folded gm stage leaves its pair 0.42 V at fast_hot.
     - ``loop`` prints ``input_vsd_v`` (0.29 V at fast_hot) and ``gm_vsd_v`` (0.42 V at
       fast_hot) at every corner, with the extracted core. The crossing runs are recorded in
       doc/crossings.md.
   * - S5
     - The integrator cannot reach far enough below n1 at fast_hot to cancel a large wideband
       offset of the wrong sign.
     - Wideband pair sized for 0.55 mV sigma; the integrator's mirror load runs at a low Vds.
     - ``integrator`` sweeps a wideband offset and prints ``range_down_v`` and ``range_up_v``,
       the integrator swing around n1 while the input error stays under 10 uV (0.42 V down and
       0.50 V up at fast_hot).
   * - S6
     - ngspice drops res_xhigh_po's temperature coefficient and its thermal noise.
     - Bias resistor and Rz on res_high_po; only the degeneration on res_xhigh_po; its 4kTR is
       added by hand in the noise estimate.
     - ``resistors`` prints each resistor at -40, 27 and 85 C; ``noise`` prints the added term
       as ``added_nv``.
   * - S7
     - At a reltol of 1e-3 a transient point can be off by 9 uV at the input in gain 100.
     - The offset bench runs at reltol 1e-5.
     - One seed at reltol 1e-5 and 1e-4, recorded in the note *Offset at two tolerances*.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M1
     - The ripple estimate was half the true value.
     - Ripple is (pi^2 / 4) UGF fz Vos3 / fchop^2 and does not depend on Cint once fz is set.
     - Ripple row (stretch), printed by ``offset`` at every corner and seed; the note *Noise and
       ripple*.
   * - M2
     - A whole-amplifier noise run at 20 kHz weights the chopped path by (fz / 20 kHz)^2.
     - The noise bench takes the gm_stage output as its noise output and sums only chop_in,
       gm_stage and chop_out devices, then refers them to the input.
     - ``noise`` prints ``input_nv`` and, for comparison, ``frozen_nv`` of every device.
   * - M3
     - Offset terms were worked at typical only.
     - Every budget is checked at every corner by rows of the project's own configuration.
     - Rows ``gain_ratio``, ``gm3_r3`` and ``cp``.
   * - M4
     - A 100 kohm feedback network needs more current than the class-A source has at slow_cold.
     - Feedback networks of 1 Mohm in total, from identical kit resistor units.
     - Every closed-loop bench.
   * - M5
     - The CPU budget left out runs.
     - Chopped transients run 2 ms at most, and one 2 ms offset run takes about 30 s of CPU at tt.
     - The whole sign-off run in CI.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - With only the NMOS loads cascoded, gm3 R3 cannot exceed the PMOS pair's own gm ro, a few
       hundred. The limit that chop_out sets is also 1 / (4 fchop Cp), not 1 / (2 fchop Cp),
       because each side receives only half of gm3 vin.
     - Cascodes on both sides, now in the folded stage of case C1. gm3 R3 is 9213 at tt and 8381
       at fast_hot with the choppers frozen, and Cp is at most 41.4 fF.
     - Rows ``gm3_r3`` (at least 1500) and ``cp`` (at most 75 fF) at every corner.
   * - R2
     - The start-up row timed the reference against its own final current, so a reference that
       never starts passes at once.
     - The startup bench takes the working-state current from a second amplifier on a steady
       supply, checks it against 0.25 to 1 uA, and prints no figure when the ramped current
       never comes within 1 % of it.
     - Startup row at both ramps and every corner; the dead-reference run in the note *Bias
       reference*.

Corner crossings
----------------

These cases were found by running the blocks' benches at the crossings of the specification's
ranges, before the gm stage was folded. The crossing runs of the present design are recorded in
doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Serious. At ff, 1.62 V, 85 C the telescopic gm stage had 0.77 V for pair, PMOS cascode,
       NMOS cascode and load, each near twice its Vdsat, and read gm3 R3 = 1242 and a gain ratio
       of 1244.
     - The pair folds into NMOS sinks in strong inversion, with NMOS cascodes to the outputs and
       PMOS cascoded loads on top (note *gm3 R3 short at fast and hot with low supply*).
       gm3 R3 is 7667 and the ratio 8244 at fast_hot with vdd at 1.62 V.
     - Rows ``gm3_r3_low_supply`` and ``gain_ratio_low_supply`` at 1.62 V at every corner; the
       crossing run at fast_hot_low.
   * - C2
     - Minor. The same squeeze limited the input common mode at tt to about 0.15 V to 1.3 V. At
       0 V the offset was about 98 uV, and at 0.1 V the gain error was 0.17 %.
     - The fold leaves the pair saturated at 0 V input at tt. At tt the nominal offset reads
       2.1 uV at 0 V and the gain error 0.008 % at 0.1 V
       (``signoff sim signoff/crisp_chop.toml offset --corner tt --samples 0 --at common=0``
       and ``gain100 --corner tt --at common=0.1``, schematic). At fast_hot the pair's sources
       sit level with the fold nodes at 0 V input, and the offset reads 9.6 mV (case F2).
     - Row ``offset_ground`` at 0 V input at tt and slow_cold (1.81 uV and 0.05 uV). The
       crossing runs print it at the hot crossings too, where it reads 3.7 mV to 7.8 mV. The
       rail-to-rail input is later work.
   * - C3
     - Serious. Source stepping, and after the fold direct iteration too, found res_xhigh_po's
       false branch (gm stage source node near -2e9 V at ff, 1.62 V, 85 C), and a run gave no
       figure.
     - Three reverse-biased n+ diodes clamp the tail and both source nodes below vss, so no
       solution can put the tens of volts across a body that the false branch needs (note
       *False operating points through res_xhigh_po*).
     - Every bench checks the source nodes against the rails and prints an error instead of a
       figure. The crossing runs and the 100-seed sweeps (doc/offset_sweep.md) record every seed.
   * - C4
     - Minor. benches/startup.sp loaded the bias with copies of the blocks' devices, and
       benches/cmfb.sp and benches/integrator.sp rebuilt the top level by hand, so a resize could
       leave a copy behind.
     - The startup bench runs two whole amplifiers. The cmfb and integrator benches instantiate
       the blocks themselves, so every size lives in its block's file. They still repeat the top
       level's wiring, because each breaks a loop inside it, and the cmfb bench stays on the
       schematic of chop_in and gm_stage and says so in its title.
     - Every row of those benches at every corner.
   * - C5
     - Minor. The note *Offset at two tolerances* quoted -11.97 uV for tt sample 3, where the
       sign-off run read -10.67 uV for that seed.
     - The note was run again on the present design, with both runs named.
     - The note itself.

Folded gm stage
---------------

A fresh reading of the folded stage, with only the specification and the plan, found no serious
fault and four minor ones. Its figures come from scratch decks of the stage on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - F1
     - The fold sinks carry 57 % of the chopped path's noise power, and the noise estimate reads
       115 to 127 nV/rtHz over the corners of the sign-off run, against the 80 of the stretch
       row.
     - None yet. Degenerating the sinks would cut their share, but it takes the pair's headroom at
       fast_hot and the 0 V input at tt. The note *Noise and ripple* gives the analysis.
     - Noise row (stretch) at every corner.
   * - F2
     - The pair is not saturated at 0 V input at hot corners: the stage's Gm falls by 26 % at ff,
       1.62 V, 85 C and by 71 % at fs, 1.62 V, 85 C, because the fold nodes rise to 0.42 V and
       0.44 V there.
     - The specification fixes the input common mode at 0.3 V, so the 0 V input is claimed at tt
       and slow_cold only.
     - Row ``offset_ground`` at tt and slow_cold, with its reason for leaving out fast_hot.
   * - F3
     - The stage's output current clips at the top loads' current, 0.22 uA at tt and 0.15 uA at
       slow_cold, which is a differential input of 31 mV to 39 mV, short of the plan's linear
       range of 50 mV. At slow_cold the doublet tail 75 us after a 10 mV step is 3.0 %, against
       2.2 % after a 50 mV step.
     - None. The settling row holds at every corner and crossing with the clip, and a larger
       top-load current would add sink noise. The model, when it is built, must carry the clip.
     - Settling row at every corner; the crossing runs.
   * - F4
     - Mismatch of the fold devices and the degeneration set the gm stage's offset, which drives
       the ripple (12.3 mVpp at fast_hot on the first folded sizes).
     - Degeneration w=1.41 l=24.8, top loads W=4 L=16 and the pair W=160 L=8. The ripple falls to
       5.74 mVpp worst over the 30 seeds of the sign-off run, still over the stretch row's 2 mV.
     - Ripple row (stretch) at every corner and seed; the note *Noise and ripple*.
