# Model caveats

These limits of the simulator, the kit's models and the real-number model shape what the
benches can show. Read them before you trust a figure outside the conditions that a bench
sets.

- ngspice drops res_xhigh_po's temperature coefficient, so the gm stage's degeneration does not
  drift with temperature in simulation. Rz and the bias resistor are res_high_po, whose
  coefficient ngspice keeps (the resistors bench prints it).
- res_xhigh_po can give a false operating point hundreds of volts outside the rails. Every
  bench that holds the gm stage includes rail_check.sp, which refuses such a point, and the
  clamp diodes in gm_stage keep the solver off that branch.
- ngspice gives no noise in a transient and has no periodic noise analysis. Every noise figure
  is an estimate from .noise with the choppers static, and the degeneration bodies' 4kTR is
  added by hand because ngspice gives them none.
- Junction areas default to zero, so every transistor carries ad, as, pd and ps. Wire loads
  outside chop_core are estimates in spice/wire_loads.sp.
- The kit's mismatch draw at a seed depends on every device in a deck, so two decks at the
  same seed do not draw the same offsets unless they hold the same devices in the same order.
- The real-number model is linearised each 100 ns step, its noise sources are white, and it
  holds the gm stage's clip and the class-A output limit but no slew limit of the integrator.
  It leaves out the choppers' charge injection, so its ripple comes from the gm stage's offset
  alone.
- A stopped clock leaves the choppers in whichever phase they held. The clockstop bench holds
  phase 1.
- The folded input stage can source into n1 only its branch current but can sink its whole tail,
  so a falling step slews the Miller loop longer than a rising one. The model's tanh clip on gm1
  takes each limit on its own side (i1_source and i1_sink, from the wideband block deck at the
  corner in force) with the slope gm1 at zero, and the model bench compares both directions
  (rows model_settling and model_settling_falling). The clip's knee between the two limits is
  the tanh's, not the stage's own curve.
- The model takes gm1 and gm3 at 0.3 V input. Between 0 V and vdd gm1 moves by less than 7 % and
  gm3 more near the hand-over, which the model does not follow.
- The datasheet benches in corners/characterize.toml take the input common mode from `common`
  alone and ignore `below_vdd`.
- ngspice's direct iteration finds no operating point of the whole amplifier at any corner, and
  source stepping alone failed at slow_cold, where the offset and settle benches then started
  from the transient fallback. Both configurations therefore run dynamic gmin stepping first
  (`options = "gminsteps=1"`). The clamp diodes on the gm stage's degenerated nodes bound them
  below vss, and every bench's rail check still refuses a point outside the rails. In the sign-off run of
  2026-12-24 (`make signoff`) every run's log reads "Dynamic gmin stepping completed" and none
  started from the transient fallback.
