"""Eye runs of the link model"""


def prbs7():
    """One period of x^7 + x^6 + 1 from the all-ones seed."""
    state, bits = [1] * 7, []
    for _ in range(127):
        bit = state[5] ^ state[6]
        bits.append(bit)
        state = [bit] + state[:6]
    return bits


PRBS7 = prbs7()


def runs_of(good):
    """(start, end, bounded) of every run of good codes."""
    runs, start = [], None
    for code, ok in enumerate(list(good) + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            runs.append((start, code - 1, start > 0 and code < len(good)))
            start = None
    return runs


def choose(bad):
    """The receiver's choice from failing-code flags of both lines: (even, odd), or None."""
    def candidates(name, share):
        runs = [r for r in runs_of([not b for b in bad[name]]) if r[2]]
        if not runs:
            return []
        longest = max(end - start + 1 for start, end, _ in runs)
        return [(start + end) // 2 for start, end, _ in runs if (end - start + 1) >= share * longest]

    even, odd = candidates("even", 3 / 4), candidates("odd", 1 / 2)
    if not even or not odd:
        return None
    even_code = max(even, key=lambda c: min(c, 63 - c))
    odd_code = min(odd, key=lambda c: abs(c - even_code))
    return even_code, odd_code


def choice_from_trace(rows):
    """The choice the sweep's own error counts call for."""
    checks = [row for row in rows if row["step"] == "check"]
    if [row["dly_e"] for row in checks] != list(range(64)):
        raise ValueError("the trace does not hold one check at each of the 64 codes")
    return choose({"even": [row["errors_e"] > 0 for row in checks],
                   "odd": [row["errors_o"] > 0 for row in checks]})


def model_bad(model, trims, bits_per_code=128):
    """Failing-code flags the model calls for, a code failing where it expects half an error or
    more in the receiver's count of bits_per_code decisions."""
    bad = {"even": [], "odd": []}
    for code in range(64):
        estimate = model.ber_log10((trims[0], trims[1], code, code))
        for name in bad:
            bad[name].append(10 ** estimate[f"ber_log10_{name}"] * bits_per_code >= 0.5)
    return bad


def expected_codes(model, trims, bits_per_code=128):
    """The choice the model calls for."""
    return choose(model_bad(model, trims, bits_per_code))


def centre_near(bad, code):
    """The unrounded centre of the bounded passing run nearest a code."""
    runs = [r for r in runs_of([not b for b in bad]) if r[2]]
    if not runs:
        return None
    start, end, _ = min(runs, key=lambda r: 0 if r[0] <= code <= r[1] else min(abs(code - r[0]), abs(code - r[1])))
    return (start + end) / 2
