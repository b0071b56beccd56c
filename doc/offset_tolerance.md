# Offset at two tolerances

The offset bench runs at a reltol of 1e-5, because at ngspice's default of 1e-3 a transient
point can be off by 9 uV at the input in gain 100. One mismatch seed was run at two tolerances
to show that the figure no longer depends on it. The seed is tt sample 3, the worst of the ten tt
seeds.

| reltol | offset_signed_uv | run |
|---|---|---|
| 1e-5 | -11.9665 | `signoff run signoff/crisp_chop.toml`, offset bench, tt sample 3 |
| 1e-4 | -12.0078 | `signoff sim signoff/crisp_chop.toml offset --corner tt --samples 3`, on a scratch copy of the deck with reltol set to 1e-4 |

Both are schematic figures. The two agree to 0.04 uV, well inside the 1 uV that the offset
budget allows for the simulator. A 2 ms offset transient takes about 30 s of CPU at either
tolerance.
