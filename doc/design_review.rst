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

Rail-to-rail input
------------------

The rail-to-rail input gives both paths complementary pairs. Its plan was read by a fresh
reviewer before any circuit changed (cases X1 to X10), the design that it replaced was run at the
cases that the change had to mend (D1 to D5), and the new netlists were read again by one more
fresh reviewer, with only the specification and the plan, before the sign-off (N1 to N6).
Unless a row names another run, figures come from the sign-off run of 2026-12-23
(``signoff run signoff/crisp_chop.toml``) with chop_core extracted from its layout and every
other block simulated from its schematic.

Cases run on the earlier design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - Serious. chop_out's switches open on the falling edges of phi1 and phi2, so the gm stage's
       own offset leaves a DC current proportional to it times the spacing error of those edges.
       With phase 1's falling edge and phase 2's rising edge 250 ns late, three tt seeds moved
       from 0.40, 1.41 and 2.23 uV to -6.53, +18.58 and -20.57 uV.
     - No circuit fix in this change; the ripple-reduction loop, which nulls the gm stage's
       offset, is the fix the plan names. The datasheet bounds the edge spacing to 25 ns of half a
       period. benches/clocks.sp takes ``skew``, which moves both edges and keeps both gaps.
     - Row ``offset_skew``: ten seeds at tt with a 25 ns skew, worst 3.26 uV.
   * - D2
     - Minor. In the drawn core the c_gatep track ran 0.8 um nearer the phi2_b line than c_gaten:
       0.540 fF against 0.289 fF to phi2_b, and 0.88 fF against 1.07 fF to pbias.
     - chop_core was redrawn. gatep and gaten drop on mirror-image risers to both pairs and cross
       on the pairs' gate tracks, and pbias and vsw run more than 8 um from the pairs' gates.
       On the extracted core the couplings of gatep and gaten to each clock, to pbias (0.217 fF)
       and to vsw are equal to the last digit printed. They still couple 1.73 fF and 2.11 fF to
       the switch's steer node, which carries no signal below the hand-over.
     - ``signoff extract signoff/chop_core.toml`` (build/extracted/chop_core.spice); the cp row
       (37.4 to 38.2 fF) and LVS of the chop_core sign-off.
   * - D3
     - Serious. chop_in's W=0.42 L=0.15 regular-Vt gates reached 4.0 Mohm near 0.85 V at ss,
       1.62 V, -40 C, so the datasheet's upper common-mode edges, measured with the choppers
       held, were not figures of the chopping amplifier.
     - Low-Vt gates, nfet_01v8_lvt W=1 L=0.15 and pfet_01v8_lvt W=1 L=0.35. The datasheet's
       common-mode range is now measured while chopping (``make common-mode``).
     - Row ``chop_in_ron`` (new bench ``switches``): at most 28.1 kohm at slow_cold, against
       50 kohm; the offset rows at 0 V and at vdd.
   * - D4
     - Minor. benches/rail_check.sp read only sourcep and sourcen, and only at t = 0.
     - The check reads the tail, both source nodes and the three NMOS-side nodes of the gm stage
       that the bench names, as whole vectors, and refuses any point more than 0.1 V outside the
       rails over the run, or a node that it cannot read.
     - Every bench that holds the gm stage.
   * - D5
     - Minor. The loop bench drives inn from a source, so the output never drives the input pairs'
       gates as in a unity-gain buffer.
     - New bench ``buffer``: the output drives inn, and the loop is broken between them by a
       series voltage and a shunt current.
     - Row ``buffer_phase_margin`` at fast_hot, 0.7 V below vdd, where the margin is least
       (74.6 degrees).

Review of the plan
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - X1
     - Serious. Fixed fold sources must carry the NMOS pair's share at every common mode, which
       either starves the branches or costs 24.5 to 27 uA at typical.
     - The current switch feeds an NMOS mirror that sets the NMOS tail and, through a tracking
       diode, the top sources, so they carry the NMOS share only while that pair conducts. The
       supply reads 20.3 uA at 0.3 V at tt; every corner's figure at 0 V and at vdd is in the
       datasheet.
     - Supply row at tt; rows ``ugf_ground``, ``ugf_handover`` and ``ugf_top`` with their phase
       margins at every corner (195 to 201 kHz worst); N1 below.
   * - X2
     - Serious. The base of the noise estimate had to be today's figure.
     - The NMOS pair and the tracking sources carry nothing at 0.3 V, so they add no noise there.
     - Noise row (stretch), 121.5 to 130.3 nV/rtHz, within 5 % of 124 at tt and 127 at slow_cold.
   * - X3
     - Serious. A demodulator between the sense capacitor and the ripple OTA turns the OTA's
       offset into a residual gm-stage offset.
     - The ripple-reduction loop is not built in this change.
     - None yet.
   * - X4
     - Serious. A weak-inversion correction pair slews back from a rail too slowly.
     - As X3.
     - None yet.
   * - X5
     - Serious. Ten seeds at every new row would take CI past its 30 minutes.
     - Seeds only at fast_hot with 0 V in, at slow_cold with vdd in and at tt with the clock skew;
       the 100-seed sweeps are make targets.
     - The CI wall time in the README.
   * - X6
     - Minor. The edge-error example mixed definitions.
     - The datasheet gives the edge error in ns.
     - The datasheet's clock tolerance.
   * - X7
     - Minor. R3 is 1 / (4 fchop Cp) with gm3 on the differential current.
     - The cp bench prints that limit (``r3_limit_mohm``).
     - Row ``cp``.
   * - X8
     - Minor. One fixed common mode cannot be the hand-over at every corner.
     - The hand-over rows take ``below_vdd = 0.8``, and vsw sets the hand-over about 0.25 V
       below vdd on the tail node at every corner.
     - Rows ``ugf_handover``, ``phase_margin_handover``, ``gm3_r3_common_mode``,
       ``gain_ratio_common_mode`` and ``fz_common_mode``.
   * - X9
     - Minor. A folded summing stage on a 0.36 V fold node runs its output cascode in triode with
       n1 at 0.40 V at fast_hot.
     - The input stage's own cascode bias holds its fold nodes near 0.23 V at fast_hot, so the
       output cascode has 0.25 V with n1 at 0.49 V.
     - The loop bench's ``input_vsd_v`` and ``input_vds_v`` at every corner and common mode.
   * - X10
     - Minor. Regular-Vt NMOS pairs start where the PMOS pairs stop at ss, 1.62 V, -40 C.
     - lvt NMOS pairs. UGF at slow_cold stays within -3 % and +3 % of its 0.3 V value from 0 V to
       vdd (loop bench in a scratch copy, schematic).
     - The hand-over rows at slow_cold; doc/common_mode.md.

Review of the new netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - N1
     - Serious. At slow_cold with vdd in, the input stage's tracking sources had 0.22 V against
       0.81 V on their diode and gave 0.74 uA of the 1.0 uA their NMOS device drew, so each
       summing branch kept 76 nA, and on seeds the held-phase UGF fell to 9.8 kHz.
     - Tracking sources at 0.75 of the switched current, three times wider at the same density,
       and the PMOS cascode bias 50 mV lower. Each branch keeps 0.39 uA there. The NMOS tail then
       copies 0.8 of the switched current, so gm1 stays within 7 % of its 0.3 V value (note
       *Rail-to-rail input: summing branches starved at vdd*).
     - Rows ``ugf_top_seeds`` and ``phase_margin_top_seeds``: ten seeds at slow_cold with vdd in,
       worst 174 kHz and 82.8 degrees.
   * - N2
     - Serious. At ff, 1.62 V, 85 C gm1 at vdd fell 15.4 % below its 0.3 V value, because the top
       sources sat in triode and took a third of the NMOS pair's signal.
     - As N1; the top sources have more headroom.
     - The crossing runs (doc/crossings.md), ``loop`` at fast_hot_low with vdd in.
   * - N3
     - Serious. The drawn core read gm3 R3 of 815 to 1225 and a gain ratio of 990 to 1485 with
       the input at vdd, against 1500 and 2000.
     - The gm stage's top sources carry 0.75 of the switched current in place of all of it, so the
       NMOS cascodes carry less and the fold nodes stay over the sinks' saturation edge (note
       *Rail-to-rail input: drawn core short of gm3 R3 at vdd*).
     - Rows ``gm3_r3_common_mode`` (worst 2245) and ``gain_ratio_common_mode`` (worst 2466) at
       0 V, the hand-over and vdd, both phases, every corner.
   * - N4
     - Minor. The gm stage's own offset grows at vdd, mostly from the tracking loads, so with the
       choppers held the integrator spans 0.27 V to 0.84 V around n1 on seeds, and rails on one.
     - None in this change. While chopping the same seeds regulate; the ripple-reduction loop
       will null that offset.
     - Rows ``offset_top_seeds`` (worst 7.11 uV) and ``ugf_top_seeds``.
   * - N5
     - Minor. Two comments claimed that the sinks carry the same current at every common mode
       and that the tracking sources give their NMOS device's share.
     - Both comments now give the ratios the circuit has.
     - The netlists.
   * - N6
     - Minor. The supply rises to about 27 uA at tt with the input at vdd, above the headline's
       26 uA, which binds at 0.3 V only.
     - Quoted at every corner at 0 V, 0.3 V and vdd in the datasheet.
     - The datasheet's supply table.

Crossings and the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These cases come from ``make crossings`` (doc/crossings.md, 2026-12-23, nominal devices,
chop_core extracted) and from the sign-off run named above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C6
     - Minor. At ff, 1.62 V, 85 C with high resistors and capacitors, fz reads 690 Hz with the
       input at 0 V and 713 Hz at 0.3 V, against the project's 700 Hz (720 Hz at 0.3 V before the
       rail-to-rail input).
     - None; listed. Settling at that crossing still reads 774 us against 1 ms, and res_xhigh_po's
       silicon coefficient, which ngspice drops, lowers the degeneration at 85 C and raises fz.
       A shorter Rz would restore the margin at the cost of the integrator's phase margin, which
       is 61.6 degrees at fast_hot against 60.
     - Rows ``fz`` and ``fz_common_mode`` at the three sign-off corners (905 Hz worst); the
       crossing record.
   * - C7
     - Minor. At ff, 1.62 V, 85 C with the input at vdd, the gain ratio reads 1849 against the
       plan's 2000 (gm3 R3 1658), because the gm stage's fold nodes sit near the sinks' triode
       edge there.
     - Mended as T4 below.
     - Rows ``gain_ratio_common_mode_low_supply`` and ``gm3_r3_common_mode_low_supply``.
   * - L1
     - Minor. With nominal devices the redrawn core leaves 0.9 mV to 1.3 mV of ripple at the
       chopping frequency, against 0.008 mV for the core drawn before. The extracted core's
       capacitances are not symmetric about its axis (for example 15.4 fF from foldp to vss
       against 8.8 fF from foldn, and 18.2 fF from gatep to sourcep against 16.1 fF from gaten to
       sourcen); which of them sets the ripple was not traced.
     - Mended as T5 below.
     - Rows ``ripple_ground`` and ``ripple_top``.

Review of the rail-to-rail design as landed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fresh reviewer ran the landed rail-to-rail design on a clone with chop_core extracted and
found the cases T1 to T6, and the model's falling step later showed T7. Their failing figures
come from main at that landing. Unless a row names another run, the figures after the fix come
from the sign-off run of 2026-12-24 (``make signoff``), with chop_core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - T1
     - Serious. At tt the supply read 20.3 uA at 0.3 V, 24.3 uA at the hand-over and 28.7 uA
       with the input at vdd, against 26 uA. In both stages the switched tail fed a tracking
       diode at 0.25 and two tracking top sources at 0.75 of the switched current, all drawn
       afresh from vdd (39.2 uA at fast_hot).
     - The tracking sources carry the NMOS pair's share and a small margin alone. In the gm
       stage the NMOS tail takes 0.75 of the switched current, the tracking diode a sixth, and
       each top source 0.41 against the 0.39 that its NMOS device draws, long (8 um) for output
       resistance and wide for headroom, with the NMOS degeneration shortened to hold gm3. In
       the input stage the tracking diode takes 0.073 of the switched current and each source
       0.41 against 0.42. The supply reads 20.4 uA at 0 V, 22.5 uA at the hand-over and
       25.1 uA at vdd at tt (34.1 uA at vdd at fast_hot, which carries no limit).
     - Row ``supply_common_mode``; the datasheet's supply table.
   * - T2
     - Minor. At slow_cold the offset and settle benches found their operating point only
       through ngspice's transient fallback (23 runs of the sign-off), and the integrator was
       still moving when it handed over.
     - Dynamic gmin stepping runs ahead of source stepping (``gminsteps=1`` in both
       configurations). The clamp diodes on the gm stage's degenerated nodes bound them below
       vss, and the rail check of every bench still refuses a point outside the rails: a
       scratch copy of the slow_cold loop deck with the gm stage's tail held at -5 V stopped
       with the rail check's error and printed no figure.
     - The sign-off run's logs, in which every run completed dynamic gmin stepping and none
       started from the transient fallback. Every other bench of the configuration and of
       corners/characterize.toml was also run once at slow_cold on nominal devices, on an
       interim chop_core layout, with no fallback.
   * - T3
     - Minor. At fast_hot with the input at vdd ten seeds gave up to 12.2 mVpp of ripple,
       while the datasheet quoted the ripple from 0.3 V seeds alone.
     - The ripple is quoted at vdd from the seeds that offset_top_seeds runs, now at slow_cold
       and at fast_hot: 1.79 mV and 4.56 mV worst. The ripple-reduction loop is the fix of the
       ripple itself.
     - Stretch row ``ripple_top_seeds``; the datasheet's ripple table.
   * - T4
     - Minor. At ff, 1.62 V, 85 C with the input at vdd the gain ratio read 1849 against 2000
       and gm3 R3 1658, with the gm stage's fold nodes near the sinks' triode edge (C7).
     - The PMOS cascodes are narrow and long (4 um by 4 um), so their Vsg lifts the top node
       and leaves the NMOS pair headroom at vdd in, and the shorter NMOS degeneration holds
       gm3 on the smaller NMOS tail. At 1.62 V the gain ratio reads at least 2815 and gm3 R3
       at least 2757 (fast_hot).
     - Rows ``gain_ratio_common_mode_low_supply`` and ``gm3_r3_common_mode_low_supply`` at
       every corner.
   * - T5
     - Minor. The redrawn chop_core left 0.9 to 1.3 mV of ripple on nominal devices, because
       its extracted nets were not mirror images (15.4 fF from foldp to vss against 8.8 fF
       from foldn, L1).
     - chop_core is drawn mirror-symmetric about its axis, with the clock wires shielded from
       pbias and each wire's clock crossings balanced. The extracted pairs now match within
       about 1 % (foldp 16.48 fF to vss against foldn 16.30 fF), and the nominal ripple reads
       0.004 mV to 0.007 mV at every corner at 0 V and vdd.
     - Rows ``ripple_ground`` and ``ripple_top``; chop_core's own sign-off (DRC, LVS, cp and
       its layout fault).
   * - T6
     - Minor. The offset bench's 66 chopped runs took about two thirds of the sign-off's 178
       CPU-minutes, so CI took 25 minutes on a quiet 8-core machine.
     - A shorter run does not settle, because the doublet's tail at slow_cold needs most of
       the 2 ms. The step limit rises from 20 ns to 100 ns instead, which moves no offset by
       more than 0.01 uV and no ripple by more than 0.001 mV on 18 runs (doc/offset_window.md).
     - A clean-clone ``.ci/run`` of 88ee469 took 11 min 5 s of wall time and 70.6 CPU-minutes
       on eight cores, against 25 minutes and 178 CPU-minutes, with no row losing a corner, seed
       or setting.
   * - T7
     - Minor. The model settled a falling step 16.2 % faster than the transistors at tt,
       because gm1's clip took the mean of two unequal limits.
     - gm1 clips at the input stage's own sink and source limits.
     - Row ``model_settling_falling``, every corner.
