# Noise and ripple

Two rows of the specification are stretch goals that crisp-chop does not meet: the input noise
estimate (at most 80 nV/rtHz) and the output ripple at the chopping frequency (at most 2 mVpp in
gain 100 on every mismatch seed). This note gives what sets each figure and what it would take
to meet it. Both rows are printed by every sign-off run and gate nothing.

## Input noise

The estimate is the chopped path's .noise density at 20 kHz with the choppers held in phase 1,
referred to the input, with the degeneration resistors' 4kTR added by hand because ngspice gives
res_xhigh_po no thermal noise (`benches/noise.sp`, `crisp_chop.noise`). The table gives each
device's share at tt from `signoff sim signoff/crisp_chop.toml noise --corner tt --schematic`
(schematic, every device of chop_in, gm_stage and chop_out in the sum, 2026-12-23, with the
complementary gm stage). The same run reads 135.2 nV/rtHz in all, 130.6 nV/rtHz from the devices
and 34.9 nV/rtHz added for the two PMOS-side degeneration bodies. With the input at 0.3 V the
NMOS pair, its degeneration and the tracking sources carry no current, so they add nothing. The
sign-off run with chop_core extracted reads 121.5 to 130.3 nV/rtHz over the three corners,
within 5 % of the 124 nV/rtHz at tt and 127 nV/rtHz at slow_cold of the design before the
rail-to-rail input.

| device | referred to the input (nV/rtHz) | share of the device power |
|---|---|---|
| fold sinks xsinkp, xsinkn | 69 and 71 | 57 % |
| common-mode diode xcmdiode | 44 | 11 % |
| chop_out NMOS switches in phase 1 | 30 and 31 | 11 % |
| common-mode sense and reference pairs | 19 each | 8 % |
| PMOS pair xpairp, xpairn | 23 each | 6 % |
| PMOS top loads xloadp, xloadn | 15 and 16 | 3 % |
| everything else | | 3 % |

The fold sinks set the figure. Each sink carries half the pair's current plus a top load's, and
its noise current reaches the output undivided, while the signal reaches it through the
degenerated gm3 of about 12 uS. The sinks already run deep in strong inversion (W=4.5 L=20,
gm about 12 uS at 1.5 uA), which is as far as the 0.29 V left to the fold node at slow_cold
allows. Halving their noise power at the same current would need twice their overdrive, which
the 1.62 V supply does not leave.

Meeting 80 nV/rtHz would take a larger gm3 with less degeneration. fz = gm3 / (2 pi gm1 Rz Cint)
is fixed by the settling row, so Cint and its matching capacitor would have to grow with gm3,
by about 30 pF each (some 30,000 um2 of MIM for the two) for the 1.8 times gm3 that the sinks' share asks.
The common-mode diode's share comes from the asymmetric load at 20 kHz, where one integrator
input sits on Cint and the other on the matching capacitor. The chop_out switches' share would
fall with wider switches, which raise Cp and the charge that chop_out injects. None of these
was built.

## Ripple

The gm stage's own offset Vos3 is chopped into a square current that Cint integrates into a
triangle, and the Miller loop turns that into an output ripple of about
(pi^2 / 4) UGF fz Vos3 / fchop^2 peak to peak. UGF and fz are fixed by their own rows, so only
Vos3 is free. The first folded stage read a worst ripple of 7.24 mV over ten seeds at tt, with a
sigma of 2.34 mV. Most of Vos3 came from the degeneration resistors. The kit gives res_xhigh_po
a mismatch of 4.64 % over the square root of its area in um2, 3.5 % for w=0.35 l=5, which times
the 55 mV drop is 1.9 mV of offset on each side.

Each attempt below is the offset bench at tt over ten seeds
(`signoff sim signoff/crisp_chop.toml offset --corner tt`, schematic, scratch copies of the
project that held each change).

| attempt | change | worst ripple (mV) | ripple sigma (mV) | worst offset (uV) |
|---|---|---|---|---|
| 0 | first folded stage | 7.24 | 2.34 | 7.11 |
| 1 | degeneration w=1.41 l=24.8 | 4.07 | 1.21 | 1.90 |
| 2 | 1, and top loads W=4 L=16 | 3.15 | 0.96 | 1.84 |
| 3 | 2, and each sink as two W=9 L=20 in series | 3.36 | 1.13 | 1.25 |
| 4 | 2, and the pair W=160 L=8 | 2.26 | 0.77 | 1.32 |

The design carried attempt 4 until the rail-to-rail input, which made the pair W=113 L=11.3 for
its headroom at 0 V input (note *Rail-to-rail input: offset at 0 V following the gm stage's own
offset* in doc/design_notes.md). The sign-off run of 2026-12-23 with chop_core extracted reads a
worst ripple of 3.46 mV over the 30 seeds at 0.3 V. Its remaining Vos3 is shared between the
pair, the sinks and the top loads, so a further halving of the ripple would take four times the
area of all three. The sign-off run judges the ripple at every corner and seed, and fast_hot,
where UGF and fz are highest, reads the worst figure. A ripple under 2 mV on every seed would
need either that area or a ripple-reduction loop that senses the chopped ripple at the
integrator and nulls Vos3, which is a block of its own and is not built.
