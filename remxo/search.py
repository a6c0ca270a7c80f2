# ---------------------------------------------------------------
# search.py  successive approximation and threshold bisection
# ---------------------------------------------------------------
def sar_search(above, bits):
    """Successive approximation, MSB first, over a sub-binary ladder code.

    above(code) answers whether the trial code drives the detected figure
    above target; the bit under trial is then reset. Returns the final
    code and the list of (code, answer) trials.
    """
    if bits < 1:
        raise ValueError("at least one bit is needed")
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        answer = above(trial)
        if answer not in (True, False):
            raise ValueError(f"trial {trial}: answer {answer!r} is not a decision")
        trials.append((trial, answer))
        if not answer:
            code = trial
    return code, trials


def bisect_threshold(above, low, high, steps):
    """Bisection for the level at which above(level) turns true.

    above(low) must be false and above(high) true. Returns the midpoint of
    the last bracket and the list of (level, answer) trials.
    """
    if not low < high:
        raise ValueError("the bracket must rise")
    if steps < 1:
        raise ValueError("at least one step is needed")
    trials = []
    for _ in range(steps):
        middle = (low + high) / 2
        answer = above(middle)
        if answer not in (True, False):
            raise ValueError(f"level {middle}: answer {answer!r} is not a decision")
        trials.append((middle, answer))
        if answer:
            high = middle
        else:
            low = middle
    return (low + high) / 2, trials
