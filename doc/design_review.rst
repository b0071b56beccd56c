Design review
=============

The plan was read for faults before any circuit was drawn, and read a second time once the
blocks existed. Each row below is a case that failed on the plan, how the design answers it, and
the bench or run that shows the answer. Figures quoted here are schematic figures from the
sign-off run of 2026-12-23 (``signoff run signoff/crisp_chop.toml``).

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
     - gm_stage cascoded on both sides and the integrator raised to 6 uA, so the ratio is
       3920 at tt, 4370 at slow_cold and 2098 at fast_hot with the choppers frozen (loop bench,
       phase 1).
     - ``loop`` prints ``gain_ratio`` at every corner, held above 2000 by a row of the project's
       own configuration; the offset row
       over 10 seeds at every corner.
   * - S2
     - Without loads ahead of chop_out, the sinks' mismatch lands in the offset undivided.
     - Cascoded NMOS loads with common-mode feedback inside gm_stage, ahead of chop_out, and a
       matching capacitor on the integrator's non-inverting input.
     - Offset row over seeds; ``cmfb`` prints the common-mode loop's phase margin (93 to 95 degrees).
   * - S3
     - chop_out swaps each side's capacitance Cp every half period, which acts as a resistance
       across the integrator's inputs and caps R3.
     - Cp held below 75 fF (case R1 below). ``cp`` reads 55.8 to 63.4 fF with the estimated wire
       loads.
     - ``cp`` prints ``cp_ff`` and the resistance limit at every corner, held by a row; the
       offset row with the extracted core comes with the drawn core.
   * - S4
     - At fast_hot a PMOS pair with its body at its source falls into triode.
     - Both pairs' bodies at vdd, and long gm_stage cascodes that work with the 0.26 V left at
       fast_hot.
     - ``loop`` prints ``input_vsd_v`` (0.29 V at fast_hot) and ``gm_vsd_v`` (0.18 V at
       fast_hot) at every corner. The crossing runs outside CI are not yet done.
   * - S5
     - The integrator cannot reach far enough below n1 at fast_hot to cancel a large wideband
       offset of the wrong sign.
     - Wideband pair sized for 0.55 mV sigma; the integrator's mirror load runs at a low Vds.
     - ``integrator`` sweeps a wideband offset and prints ``range_down_v`` and ``range_up_v``,
       the integrator swing around n1 while the input error stays under 10 uV (0.31 V down and
       0.33 V up at fast_hot).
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
     - Ripple row (stretch), printed by ``offset``.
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
     - PMOS cascodes on the pair's drains, NMOS cascodes with vcn raised to 0.7 V, and cascode
       sizes chosen for fast_hot. gm3 R3 is 3489 at tt and 2052 at fast_hot with the choppers
       frozen, and Cp is at most 63.4 fF, so 1 / (4 fchop Cp) is at least 197 Mohm.
     - Rows ``gm3_r3`` (at least 1500) and ``cp`` (at most 75 fF) at every corner.
   * - R2
     - The start-up row timed the reference against its own final current, so a reference that
       never starts passes at once.
     - The startup bench finds the working-state current separately, checks it against the
       0.5 uA design value, and prints no figure when the ramped current never comes within 1 %
       of it.
     - Startup row at both ramps and every corner; the dead-reference run in the note *Bias
       reference*.
