"""ESTRAB successive-approximation search."""

BITS = 6


def search(decide):
    """Run the search of estrab_cal on decide(code), which is True when OUT ended below VMID.

    Returns the final code and the codes tried, in order. The first trial is the
    midscale code, and a bit is kept when OUT was below VMID.
    """
    code = 0
    tried = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        tried.append(trial)
        below = decide(trial)
        if not isinstance(below, bool):
            raise TypeError(f"decision at code {trial} is {below!r}, not a bool")
        if below:
            code = trial
    return code, tried
