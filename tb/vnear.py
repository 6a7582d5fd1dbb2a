"""Inner window of the plant, from the vnear trips of the set or placed inside its vmon trips."""

# the vnear ladder taps sit this far inside those of vmon, and the window rows ask for 60 to 140 mV
INNER_V = 0.1


def inner_window(params):
    """vctrl (V) below which vnear_low and above which vnear_high are set.

    A fitted set carries the vnear trips that the model bench measured at its corner.  A set
    without them (the plan's) takes its vnear trips 0.1 V inside its own vmon trips.
    """
    if params.vnear_low_v is not None:
        return params.vnear_low_v, params.vnear_high_v
    return params.vlow_v + INNER_V, params.vhigh_v - INNER_V
