# ---------------------------------------------------------------
# search.py  successive approximation over the ladder code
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

