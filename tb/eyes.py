"""Eye runs of the link model"""

import re
from pathlib import Path

RX_TOP = Path(__file__).resolve().parent.parent / "rtl" / "putik_rx.sv"


def rtl_parameter(name, path=RX_TOP):
    """An integer parameter's default in a SystemVerilog file."""
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} gives {len(found)} defaults of {name}")
    return int(found[0])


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


def chosen_runs(bad):
    """The runs (first, last) that the receiver's first search keeps from failing-code flags of
    both lines, even then odd, or None."""
    def candidates(name, share):
        runs = [r for r in runs_of([not b for b in bad[name]]) if r[2]]
        if not runs:
            return []
        longest = max(end - start + 1 for start, end, _ in runs)
        return [(start, end) for start, end, _ in runs if (end - start + 1) >= share * longest]

    def centre(run):
        return (run[0] + run[1]) // 2

    even, odd = candidates("even", 3 / 4), candidates("odd", 1 / 2)
    if not even or not odd:
        return None
    even_run = max(even, key=lambda r: min(centre(r), 63 - centre(r)))
    odd_run = min(odd, key=lambda r: abs(centre(r) - centre(even_run)))
    return even_run, odd_run


def choose(bad):
    """The receiver's first choice from failing-code flags of both lines: (even, odd), or None."""
    runs = chosen_runs(bad)
    if runs is None:
        return None
    return tuple((first + last) // 2 for first, last in runs)


def trim_shifted(code, shift):
    """A sign-magnitude trim code moved by shift codes, saturating at 31 either way. A positive
    shift lowers the threshold, towards deciding 1."""
    if not 0 <= code < 64:
        raise ValueError(f"trim code {code} is not a 6-bit code")
    value = -(code & 31) if code & 32 else code & 31
    value = max(-31, min(31, value + shift))
    return 32 | -value if value < 0 else value


def margin_codes(run):
    """The delay codes that the margin checks visit for a run: one before it to one after it."""
    first, last = run
    return list(range(first - 1, last + 2))


def eye_walk(runs, passing):
    """The receiver's final codes: for each line, the middle of the longest stretch of margin
    steps that passed at both margins (the first of equal stretches, the later of two middle
    codes), or the first choice where none passed. passing holds, for each line, one flag a code
    of margin_codes(run)."""
    codes = []
    for run, flags in zip(runs, passing):
        visited = margin_codes(run)
        if len(flags) != len(visited):
            raise ValueError(f"{len(flags)} margin flags for the {len(visited)} codes around run {run}")
        best = None
        for first, last, _ in runs_of(flags):
            if best is None or last - first > best[1] - best[0]:
                best = (first, last)
        if best is None:
            codes.append((run[0] + run[1]) // 2)
        else:
            codes.append(visited[0] + (best[0] + best[1] + 1) // 2)
    return tuple(codes)


def margin_start(rows):
    """Index into rows of the first margin check: the first check whose trims differ from the
    held trims, or None."""
    for index, row in enumerate(rows):
        if row["step"] == "check" and "held_e" in row and (
                (row["trim_e"], row["trim_o"]) != (row["held_e"], row["held_o"])):
            return index
    return None


def check_groups(rows):
    """The checks of the sweep and its second measurements, one row a step: rows of one code in
    a row are one step measured again after a monitor flag, and the last of them counts."""
    end = margin_start(rows)
    groups = []
    for row in (row for row in rows[:end] if row["step"] == "check"):
        if groups and groups[-1]["dly_e"] == row["dly_e"]:
            groups[-1] = row
        else:
            groups.append(row)
    return groups


def margin_flags(rows, runs, margin):
    """For each line, whether each code of margin_codes(run) passed the margin checks at both
    margins. The checks step both lines together, each along its own codes, a line past its
    last code holding it and failing; rows of one step in a row are that step measured again
    after a monitor flag, and the last of them counts."""
    start = margin_start(rows)
    if start is None:
        raise ValueError("the trace holds no margin checks")
    held = (rows[start]["held_e"], rows[start]["held_o"])
    passes = {}
    for row in (row for row in rows[start:] if row["step"] == "check"):
        trims = (row["trim_e"], row["trim_o"])
        steps = passes.setdefault(trims, [])
        key = (row["dly_e"], row["dly_o"])
        if steps and (steps[-1]["dly_e"], steps[-1]["dly_o"]) == key:
            steps[-1] = row
        else:
            steps.append(row)
    wanted = [tuple(trim_shifted(code, shift) for code in held) for shift in (-margin, margin)]
    if sorted(passes) != sorted(wanted):
        raise ValueError(f"margin checks at trims {sorted(passes)}, not at {wanted}")
    visited = [margin_codes(run) for run in runs]
    count = max(len(codes) for codes in visited)
    flags = [[True] * len(codes) for codes in visited]
    for trims in wanted:
        steps = passes[trims]
        if len(steps) != count:
            raise ValueError(f"{len(steps)} margin steps at trims {trims}, not {count}")
        for index, row in enumerate(steps):
            for line, (codes, key, errors) in enumerate(zip(visited, ("dly_e", "dly_o"), ("errors_e", "errors_o"))):
                if row[key] != codes[min(index, len(codes) - 1)]:
                    raise ValueError(f"margin step {index} at {key} {row[key]}, not {codes[min(index, len(codes) - 1)]}")
                if index < len(codes) and row[errors] > 0:
                    flags[line][index] = False
    return flags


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


def first_choice_from_trace(rows):
    """The first choice that the sweep's own error counts call for."""
    return choose(sweep_flags(rows))


def choice_from_trace(rows, margin):
    """The final choice that the sweep's and the margin checks' own error counts call for."""
    runs = chosen_runs(sweep_flags(rows))
    if runs is None:
        return None
    return eye_walk(runs, margin_flags(rows, runs, margin))


def model_bad(model, trims, bits_per_code=128):
    """Failing-code flags the model calls for, a code failing where it expects half an error or
    more in the receiver's count of bits_per_code decisions."""
    bad = {"even": [], "odd": []}
    for code in range(64):
        estimate = model.ber_log10((trims[0], trims[1], code, code))
        for name in bad:
            bad[name].append(10 ** estimate[f"ber_log10_{name}"] * bits_per_code >= 0.5)
    return bad


def expected_codes(model, trims, margin, bits_per_code=128):
    """The final choice that the model calls for, with the margin checks on its own counts."""
    runs = chosen_runs(model_bad(model, trims, bits_per_code))
    if runs is None:
        return None
    return eye_walk(runs, model_margin_flags(model, trims, runs, margin, bits_per_code))


def model_margin_flags(model, trims, runs, margin, bits_per_code=128):
    """For each line, whether the model expects under half an error in bits_per_code decisions
    at each code of margin_codes(run) with both trims moved by the margin either way."""
    flags = []
    for run, name in zip(runs, ("even", "odd")):
        line = []
        for code in margin_codes(run):
            passed = True
            for shift in (-margin, margin):
                moved = tuple(trim_shifted(trim, shift) for trim in trims)
                estimate = model.ber_log10((moved[0], moved[1], code, code))
                passed = passed and 10 ** estimate[f"ber_log10_{name}"] * bits_per_code < 0.5
            line.append(passed)
        flags.append(line)
    return flags


def margin_centres(model, trims, runs, margin, bits_per_code=128):
    """The unrounded middle of the longest stretch of codes that the model passes at both
    margins around each run, or None for a line with none."""
    centres = []
    for run, flags in zip(runs, model_margin_flags(model, trims, runs, margin, bits_per_code)):
        stretches = [(first, last) for first, last, _ in runs_of(flags)]
        if not stretches:
            centres.append(None)
            continue
        first, last = max(stretches, key=lambda r: (r[1] - r[0], -r[0]))
        centres.append(margin_codes(run)[0] + (first + last) / 2)
    return centres


def centre_near(bad, code):
    """The unrounded centre of the bounded passing run nearest a code."""
    runs = [r for r in runs_of([not b for b in bad]) if r[2]]
    if not runs:
        return None
    start, end, _ = min(runs, key=lambda r: 0 if r[0] <= code <= r[1] else min(abs(code - r[0]), abs(code - r[1])))
    return (start + end) / 2
