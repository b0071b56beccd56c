# One-second output spectrum

Written by `crisp_chop/spectrum.py` on 2026-12-24 (`make spectrum`); do not edit.

The model ran at tt in gain 100 for 1 s with a 100 uV tone at 31 Hz, its noise seed 1, and its parameters taken from the block runs at mismatch sample 1 with chop_core extracted. The transistor figures come from the offset bench at the same sample (2 ms, gain 100, chop_core extracted).

| figure | model | transistors | unit |
|---|---|---|---|
| input offset | 0.452 | 0.655 | uV |
| ripple at 20 kHz, output peak | 0.7798 | 0.3956 | mV |
| ripple, output peak to peak | | 0.7684 | mV |
| tone at 31 Hz, referred to the input | 99.75 | | uV |
| noise floor 100 to 300 Hz, referred to the input | 139.3 | | nV/rtHz |

Harmonics of the chop frequency at the output, model:

| harmonic | frequency (kHz) | amplitude (mV peak) |
|---|---|---|
| 1 | 20 | 0.7798 |
| 2 | 40 | 0.001613 |
| 3 | 60 | 0.02843 |
| 4 | 80 | 0.000724 |
| 5 | 100 | 0.005859 |

The model's noise sources are white and sized from .noise with the choppers static, so the floor is an estimate. The transistors are silent in a transient, so the transistor column has no noise figure. The kit draws a sample's mismatch over every device that a deck holds, so the block decks' draw at this sample, which gives the model its gm-stage offset and so its ripple, need not equal the offset bench's draw.
