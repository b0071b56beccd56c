# Offset bench run length and step

The offset bench (benches/offset.sp) runs the amplifier in gain 100 for 2 ms while chopping and
averages the input error over the last four chop periods, from 1.8 ms to 2 ms. Its runs are most of
the sign-off's CPU time, so the run was made cheaper. You can rerun both comparisons below with the
`signoff sim` command that each names, from a copy of the project in which benches/offset.sp (and,
for the window, the `--stop` of the offset bench's post command in signoff/crisp_chop.toml) is
edited as the row says.

## A shorter run does not settle

Once the operating point is found directly, the loop still starts from the static operating point
of one chopper phase, and the chopped steady state is reached only through the doublet's slow
tail, whose time constant is about 0.19 ms at slow_cold (fz near 850 Hz). A shorter run therefore
leaves a seeded offset that is still moving. The table compares the worst change of any of 18 runs
(tt, slow_cold and fast_hot, input at 0.3 V and at vdd, nominal devices and seeds 10001 and 10002)
against the 2 ms run, with the input bias measured over the second half of each run:

| run length | worst offset change | worst ripple change | where |
|---|---|---|---|
| 0.8 ms | 33.2 uV | 0.57 mV | slow_cold, vdd, seed 10001 |
| 1.0 ms | 12.0 uV | 0.21 mV | slow_cold, vdd, seed 10001 |
| 1.7 ms | 0.10 uV | 0.001 mV | slow_cold, vdd, seed 10002 |

None of them keeps the offset within 0.1 uV of the 2 ms run, so the run stays 2 ms long. These runs
used an interim chop_core layout, drawn at the gm stage's earlier sizes, with
`signoff sim signoff/crisp_chop.toml offset --corner tt,slow_cold,fast_hot --samples 2 --seed 1
--at common=0.3 --at below_vdd=-1,0 --at skew=0 -j 2` on 2026-12-24.

## A coarser step keeps every figure

ngspice limits the step to the `tran` line's print step when that is smaller than a fiftieth of
the run, so `tran 20n 2m` forced at least 100,000 points. The clock sources' breakpoints resolve
each edge whatever the limit, and between edges the error control sets the step. With the limit
at 100 ns the same 18 runs, on the chop_core layout that the sign-off checks, moved as follows:

| figure | worst change | run |
|---|---|---|
| offset | 0.009 uV | tt, vdd, seed 10001 (0.722 uV at 20 ns, 0.731 uV at 100 ns) |
| ripple | 0.0003 mV | tt, vdd, seed 10001 (1.0216 mV at 20 ns, 1.0213 mV at 100 ns) |

Both are well inside 0.1 uV and 0.05 mV. The 18 runs took 9.4 minutes at three jobs with the
20 ns limit and 2.7 minutes (7.7 CPU-minutes) with the 100 ns limit, about 26 CPU-seconds a run.
They were run with the same `signoff sim` command as above, chop_core extracted, on 2026-12-24.
