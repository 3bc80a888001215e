"""Verdicts on repeated losses of the forwarded clock"""

import math

# a loss of this many 4 GHz cycles or more must raise the monitor's flag
FLAG_CYCLES = 8


def judged_wake(wake_times, indices, matches, seen_ps):
    """The first of the given wakes whose start word was matched after seen_ps (the flag, or the
    loss when it raised none) and before the next of them began, or else the last of them."""
    if not indices:
        raise ValueError("no wake to judge")
    starts = [wake_times[index] for index in indices]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ValueError("the wakes to judge are not in order")
    ends = starts[1:] + [math.inf]
    for index, start, end in zip(indices, starts, ends):
        if any(max(seen_ps, start) < match < end for match in matches):
            return index
    return indices[-1]


def loss_recovered(cycles, flag_ps, wrong, exit_words, limit_words):
    """No wrong word valid, right words within the limit after the judged wake, and a flag for a
    loss that the monitor must see."""
    if not cycles or wrong < 0 or (exit_words is not None and exit_words < 0):
        raise ValueError("a loss needs its cycles, a count of wrong words and a non-negative exit")
    flagged = flag_ps is not None or max(cycles) < FLAG_CYCLES
    return bool(wrong == 0 and exit_words is not None and exit_words <= limit_words and flagged)
