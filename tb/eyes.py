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


def check_groups(rows):
    """The checks of the sweep and its second measurements, one row a step: rows of one code in
    a row are one step measured again after a monitor flag, and the last of them counts."""
    groups = []
    for row in (row for row in rows if row["step"] == "check"):
        if groups and groups[-1]["dly_e"] == row["dly_e"]:
            groups[-1] = row
        else:
            groups.append(row)
    return groups


def second_measurements(rows):
    """Codes measured again after the sweep, in order."""
    return [row["dly_e"] for row in check_groups(rows)[64:]]


def sweep_flags(rows):
    """Failing-code flags of both lines after the sweep and its second measurements. Rows of one
    code in a row are one step measured again after a monitor flag, and the last of them counts.
    After code 63, each check measures again a code that failed between two passing codes of a
    line, and replaces that line's flag."""
    groups = check_groups(rows)
    if [row["dly_e"] for row in groups[:64]] != list(range(64)):
        raise ValueError("the trace does not hold a check at each of the 64 codes in order")
    bad = {"even": [row["errors_e"] > 0 for row in groups[:64]],
           "odd": [row["errors_o"] > 0 for row in groups[:64]]}
    for row in groups[64:]:
        code = row["dly_e"]
        if not 1 <= code <= 62:
            raise ValueError(f"a second measurement at code {code}, outside 1 to 62")
        for name, key in (("even", "errors_e"), ("odd", "errors_o")):
            flags = bad[name]
            if flags[code] and not flags[code - 1] and not flags[code + 1]:
                flags[code] = row[key] > 0
    return bad


def lonely_codes(bad):
    """Codes 1 to 62 that fail between two passing codes, for each line."""
    return {name: [c for c in range(1, 63) if flags[c] and not flags[c - 1] and not flags[c + 1]]
            for name, flags in bad.items()}


def choice_from_trace(rows):
    """The choice the sweep's own error counts call for."""
    return choose(sweep_flags(rows))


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
