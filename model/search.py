# Successive-approximation search of rajamp_cal

MIDSCALE = 0b100000


def search(out_high, sense_swapped=False):
    """Return the code and the trials of the search, one bit a clock cycle.

    out_high(code) tells whether the comparator's output is high with that trial
    code, which the sampling gate turns into cmp_n low. A bit is kept while out
    is high, and the next lower bit is set, as rtl/rajamp_cal.sv does.
    """
    trial = MIDSCALE
    probe = MIDSCALE
    trials = []
    while True:
        trials.append(trial)
        cmp_n = not out_high(trial)
        if sense_swapped:
            cmp_n = not cmp_n

        # Decide the bit under test
        decided = trial & ~probe if cmp_n else trial
        if probe & 1:
            return decided, trials
        trial = decided | (probe >> 1)
        probe >>= 1
