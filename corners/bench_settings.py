"""Bench settings that rows of the configuration set, with the defaults of the decks.

signoff sim runs a bench at the settings of every row that reads it unless each setting is given,
so the scripts here give every one. The values are the decks' own defaults: common and below_vdd
from benches/common.sp, skew from benches/clocks.sp.
"""

INPUT = {"common": "0.3", "below_vdd": "-1"}
CLOCKS = {"skew": "0"}

# Each bench with the settings that its rows may set, other than phase and vdd
DEFAULTS = {
    "offset": {**INPUT, **CLOCKS},
    "supply": {**INPUT, **CLOCKS},
    "settle": {**INPUT, **CLOCKS},
    "gain100": {**INPUT, **CLOCKS},
    "loop": dict(INPUT),
    "buffer": dict(INPUT),
}


def settings(bench, **given):
    """Every setting of a bench, its defaults replaced by the given ones, as strings."""
    found = dict(DEFAULTS.get(bench, {}))
    found.update({name: str(value) for name, value in given.items()})
    return found
