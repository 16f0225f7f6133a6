"""Named loops of the sizing, and the carrier bench's measurement length."""

import sosdm

CARRIER_LENGTH = 1000

LOOPS = {
    "first_sweep": sosdm.Loop(fz=6e6, fr=0.6e6, rc_delay=5e-9),
}


def named(name):
    if name not in LOOPS:
        raise sosdm.ModelError(f"no loop '{name}'; the named loops are {', '.join(LOOPS)}")
    return LOOPS[name]
