# Offset at two tolerances

The offset bench runs at a reltol of 1e-5, because at ngspice's default of 1e-3 a transient
point can be off by 9 uV at the input in gain 100. One mismatch seed was run at two tolerances
to show that the figure no longer depends on it. The seed is tt sample 3, the worst of the ten tt
seeds in the sign-off run.

| reltol | offset_signed_uv | run |
|---|---|---|
| 1e-5 | 2.22663 | `signoff run signoff/crisp_chop.toml` of 2026-12-23, offset bench, tt sample 3 |
| 1e-4 | 2.21727 | `signoff sim signoff/crisp_chop.toml offset --corner tt --samples 3`, sample 3, in a scratch copy of the project whose offset deck had reltol set to 1e-4 |

Both runs simulate chop_core from its extracted layout and every other block from its schematic.
The two agree to 0.01 uV, well inside the 1 uV that the offset budget allows for the simulator.
