# ------------------------------------------------------------------------------
# rate.py    line rate of a bench process
# ------------------------------------------------------------------------------

import os

VARIABLE = "LUSTREL_RATE"
DEFAULT  = "2g"
RATES    = {"2g": 500e-12, "2g5": 400e-12}    # UI of each line rate


def unit_interval(name):
    """UI of a named line rate, s."""
    if name not in RATES:
        raise ValueError(f"{VARIABLE} names the line rate {name!r}, which is none of {', '.join(RATES)}")
    return RATES[name]


# The rate is read once, when this module is first imported, so a bench
# script must set the variable before it imports any lustrel module.
NAME  = os.environ.get(VARIABLE, DEFAULT)
UI    = unit_interval(NAME)
CLOCK = 2 * UI                 # forwarded half-rate clock
WORD  = 4 * CLOCK              # one ser8 or des8 word
UI_PS = round(UI * 1e12, 6)
