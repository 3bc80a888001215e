"""Deck pieces shared by the lane and the model's block runs"""

import re
from pathlib import Path

from putik import spice

ROOT = Path(__file__).resolve().parent.parent

UI = 125e-12
PERIOD = 2 * UI
EDGE = 15e-12
# reset falls 100 ps after a ck4_in rising edge, inside the serialiser's 40 to 200 ps window
RESET_END = 1.1e-9
SEED_E, SEED_O, SEED_CLOCK = 101, 102, 131

BENCH_LOAD = """
.subckt bench_load a vdd vss
* next-stage stand-in: one small inverter of the logic
Nlp y a vdd vdd pmos_rvt nfin=2 l=20n
Nln y a vss vss nmos_rvt nfin=2 l=20n
Cly y vss '0.15f*cscale'
.ends bench_load
"""


def driven(name, node, value, vdd):
    """A static level driven through a real source impedance."""
    level = vdd if value else 0.0
    return f"v{name} {node}_src 0 {level}\nr{name} {node}_src {node} '1k*rscale'\n"


def pwl_bits(name, node, times, levels, vdd):
    """A data source with 15 ps edges that changes at the given times, through 1 kohm."""
    points = [(0.0, levels[0])]
    for t, level in zip(times, levels):
        if level != points[-1][1]:
            points.append((t, points[-1][1]))
            points.append((t + EDGE, level))
    text = " ".join(f"{t:.4e} {v * vdd:.4f}" for t, v in points)
    return f"v{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} '1k*rscale'\n"


def code_bits(code):
    """The six bits of a code, LSB first."""
    if not 0 <= int(code) <= 63:
        raise ValueError(f"code {code} lies outside 0 to 63")
    return [(int(code) >> bit) & 1 for bit in range(6)]


def clock_and_reset(vdd):
    """The bench's 4 GHz clock and reset, the same in every deck so the word clock's phase holds."""
    return [f"vck ck4_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
            "rck ck4_src ck4_in '1k*rscale'",
            f"vrst rst_src 0 pwl(0 {vdd} {RESET_END} {vdd} {RESET_END + EDGE} 0)",
            "rrst rst_src rst '1k*rscale'"]


def subckt_copy(cells, name, new_name):
    """The text of one subcircuit under a new name."""
    hit = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", cells, re.S | re.M | re.I)
    if not hit:
        raise spice.SpiceError(f"no subcircuit {name} in the cells' netlist")
    text = re.sub(rf"^(\.subckt\s+){name}\b", rf"\g<1>{new_name}", hit.group(0), flags=re.I | re.M)
    return re.sub(r"^\.ends\b.*$", f".ends {new_name}", text, flags=re.M | re.I)


def with_mismatch(cells, seed_e=SEED_E, seed_o=SEED_O, seed_clock=SEED_CLOCK):
    """Cells plus mismatched copies: sa_strongarm_e/_o, trim_dac6_e/_o and clk_hyst_amp_mm.

    The amplifiers' draws repeat those of the offset bench for the same seed.
    """
    from benches.mismatch import apply_mismatch
    from benches.sa_offset import DAC_SEED_BASE
    extra = []
    for suffix, seed in (("e", seed_e), ("o", seed_o)):
        for name, draw in (("sa_strongarm", seed), ("trim_dac6", DAC_SEED_BASE + seed)):
            copy = f"{name}_{suffix}"
            extra.append(apply_mismatch(subckt_copy(cells, name, copy), copy, draw))
    extra.append(apply_mismatch(subckt_copy(cells, "clk_hyst_amp", "clk_hyst_amp_mm"), "clk_hyst_amp_mm",
                                seed_clock))
    return cells + "\n" + "\n".join(extra) + "\n"


def bench_inputs(args, cell_names, bench):
    """Corner, header, cell netlists, run folder and channel of a command bench.

    Under signoff they come from its environment; outside it from the corner and folders given
    on the command line (args.corner, args.cells, args.dir).
    """
    import os
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_from_env()
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = spice.header_for(corner["name"])
        cells = spice.cell_netlists(cell_names, args.cells)
        folder = Path(args.dir) if args.dir else ROOT / "build" / bench / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    channel = ROOT / "build" / "coil_channel.spice"
    if not channel.exists():
        raise spice.SpiceError("no build/coil_channel.spice: run make channel")
    return corner, header, cells, channel.read_text(), folder


KIT_CELLS = Path(spice.PDK_ROOT) / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"


def kit_cells(names, path=KIT_CELLS):
    """The kit's standard cells by name, from its transistor netlist, with the devices renamed
    for the OSDI models (M to N) and their widths dropped, since BSIM-CMG takes nfin."""
    path = Path(path)
    if not path.exists():
        raise spice.SpiceError(f"no kit cell netlist {path}")
    text = path.read_text()
    out = []
    for name in names:
        hit = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
        if not hit:
            raise spice.SpiceError(f"no kit cell {name} in {path}")
        lines = []
        for line in hit.group(0).splitlines():
            if re.match(r"^M", line, re.I):
                line = "N" + line[1:]
                line = re.sub(r"\s+w=\S+", "", line, flags=re.I)
            lines.append(line)
        out.append("\n".join(lines))
    return "\n".join(out) + "\n"
