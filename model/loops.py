"""Named loops of the sizing."""

import sosdm

# the carrier bench's measurement length for the chosen loop, from the sweep's report
CARRIER_LENGTH = 3000

POINTS = {
    "first_sweep": dict(fz=6e6, fr=0.6e6, rc_delay=5e-9),
    "chosen": dict(hysteresis=0, clocked=0, fz=2e6, fr=0.6e6, rc_delay=9.5e-9),
}


def build(point):
    settings = dict(point)
    if settings.get("clocked") == 1:
        # with two flip-flops the clocked stage is the delay element (review case A2)
        settings["delay_element"] = "clocked"
    return sosdm.Loop(**settings)


def named(name):
    if name not in POINTS:
        raise sosdm.ModelError(f"no loop '{name}'; the named loops are {', '.join(POINTS)}")
    return build(POINTS[name])
