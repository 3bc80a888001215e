"""Turn-by-turn R, L, C and M of the coil stack"""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import nnls

from coil.geometry import Spiral, segments

MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12

# skin ladder corners and fit band
LADDER_CORNERS_HZ = (3e9, 15e9, 60e9)
FIT_BAND_HZ = (0.1e9, 40e9)


@dataclass(frozen=True)
class Stack:
    """Coil stack, lengths in um. ASAP7 has no thick metal, so this stack is an assumption."""

    copper_um: float = 1.0
    resistivity: float = 2.2e-8
    dielectric_um: float = 6.0
    eps_r: float = 3.0
    gap_um: float = 40.0
    pitch_um: float = 300.0
    silicon_um: float = 30.0
    silicon_ohm_m: float = 0.1

    @property
    def silicon_mid_um(self):
        """Height of the thinned silicon's mid-plane above the receive coils."""
        return self.gap_um - self.dielectric_um - self.silicon_um / 2

    def as_dict(self):
        return dict(self.__dict__)


@dataclass
class Conductor:
    """One coil or eddy loop placed in the stack."""

    name: str
    half_sides_um: np.ndarray
    widths_um: np.ndarray
    centre_um: tuple
    z_um: float
    thickness_um: float
    spiral: Spiral = None
    eddy_resistance: float = 0.0

    @property
    def eddy(self):
        return self.spiral is None

    @property
    def turns(self):
        return len(self.half_sides_um)


# straight filaments
def neumann_parallel(lo1, hi1, lo2, hi2, distance):
    """Mutual inductance of two parallel straight filaments (Grover's closed form).

    The double Neumann integral of 1/r over the two spans reduces to four
    terms of G(u) = u asinh(u/d) - sqrt(u^2 + d^2).
    """
    def g(u):
        return u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)

    total = g(hi1 - lo2) - g(hi1 - hi2) - g(lo1 - lo2) + g(lo1 - hi2)
    return MU0 / (4 * np.pi) * total


def gmd_adjacent(distance, width):
    """Geometric mean distance of two equal coplanar strips (Greenhouse's series)."""
    ratio = distance / width
    log_gmd = np.log(distance) - (1 / (12 * ratio**2) + 1 / (60 * ratio**4) + 1 / (168 * ratio**6)
                                 + 1 / (360 * ratio**8) + 1 / (660 * ratio**10))
    return np.exp(log_gmd)


def segment_inductance(table):
    """Partial inductance matrix of every segment pair.

    Perpendicular segments have no mutual inductance. A segment's own term uses
    the same closed form at the self geometric mean distance of its
    rectangular section, 0.2235 (w + t), which is the Grover bar formula.
    """
    axis, lo, hi, perp, z = table["axis"], table["lo"], table["hi"], table["perp"], table["z"]
    width, thick, owner = table["width"], table["thick"], table["owner"]
    sign = table["sign"]

    same_axis = axis[:, None] == axis[None, :]
    d_perp = np.abs(perp[:, None] - perp[None, :])
    d_z = np.abs(z[:, None] - z[None, :])
    distance = np.hypot(d_perp, d_z)
    mean_width = (width[:, None] + width[None, :]) / 2
    mean_thick = (thick[:, None] + thick[None, :]) / 2

    # correct neighbours in one plane for their width
    coplanar = (d_z < 1e-12) & (d_perp > 0) & (owner[:, None] == owner[None, :])
    distance = np.where(coplanar, gmd_adjacent(np.where(coplanar, distance, 1.0), mean_width), distance)

    # Every other pair, own term included, gets the sections' own distance
    # added in quadrature, so a wide eddy ring close under a coil never couples
    # more than its section allows and the matrix stays positive definite.
    own = 0.2235 * (mean_width + mean_thick)
    distance = np.where(coplanar, distance, np.sqrt(distance**2 + own**2))

    mutual = neumann_parallel(lo[:, None], hi[:, None], lo[None, :], hi[None, :], distance)
    return np.where(same_axis, mutual * sign[:, None] * sign[None, :], 0.0)


def layout_table(conductors):
    """Stack every conductor's filaments into one table with turn indices."""
    parts = []
    first_turn = 0
    for index, conductor in enumerate(conductors):
        part = segments(conductor.half_sides_um, conductor.widths_um, conductor.centre_um, conductor.z_um)
        part["thick"] = np.full(len(part["axis"]), conductor.thickness_um * 1e-6)
        part["owner"] = np.full(len(part["axis"]), index)
        part["branch"] = part["turn"] + first_turn
        first_turn += conductor.turns
        parts.append(part)
    return {key: np.concatenate([p[key] for p in parts]) for key in parts[0]}, first_turn


def turn_inductance(conductors):
    """Inductance matrix of every turn of every conductor, in henry."""
    table, branches = layout_table(conductors)
    pick = np.zeros((branches, len(table["axis"])))
    pick[table["branch"], np.arange(len(table["axis"]))] = 1.0
    return pick @ segment_inductance(table) @ pick.T


# resistance and skin effect
def dc_resistance(spiral, stack):
    length = spiral.perimeters_um * 1e-6
    area = spiral.widths * 1e-6 * stack.copper_um * 1e-6
    return stack.resistivity * length / area


def skin_depth(freq, stack):
    return np.sqrt(stack.resistivity / (np.pi * freq * MU0))


def skin_ratio(width_um, freq, stack):
    """R(f)/R(0) of a strip.

    The skin term is equation 7 of "Design and Optimization of
    Inductive-Coupling Links for 3-D-ICs" (Section IV-B1), current in a skin
    depth round the section's perimeter, blended with the DC value so that the
    ratio starts at exactly 1. Its proximity factor is left at 1.
    """
    w = width_um * 1e-6
    t = stack.copper_um * 1e-6
    skin = w * t / (2 * (w + t) * skin_depth(freq, stack))
    return np.sqrt(1 + skin**2)


def fit_ladder(width_um, stack, points=60):
    """Fit R-L branches in series with the DC resistance to R(f)/R(0) of a strip.

    Each branch is R_k in parallel with L_k = R_k / (2 pi f_k) at a fixed corner
    f_k, so the fit is linear in the branch resistances and kept non-negative.
    Returns the branch resistances as fractions of R(0) and the worst relative error.
    """
    freq = np.geomspace(*FIT_BAND_HZ, points)
    target = skin_ratio(width_um, freq, stack) - 1
    x = freq[:, None] / np.array(LADDER_CORNERS_HZ)[None, :]
    basis = x**2 / (1 + x**2)
    weight = 1 / skin_ratio(width_um, freq, stack)
    fractions, _ = nnls(basis * weight[:, None], target * weight)
    error = np.max(np.abs(1 + basis @ fractions - (1 + target)) / (1 + target))
    return fractions, float(error)


# capacitance
def interturn_capacitance(spiral, stack):
    """Capacitance across each space.

    Equation 8 of "Design and Optimization of Inductive-Coupling Links for
    3-D-ICs" (Section IV-B3) with its correction factor k_c set to 1.
    """
    if spiral.turns < 2:
        return np.zeros(0)
    perimeter = spiral.perimeters_um
    length = (perimeter[:-1] + perimeter[1:]) / 2 * 1e-6
    width = (spiral.widths[:-1] + spiral.widths[1:]) / 2
    return np.pi * EPS0 * stack.eps_r * length / np.log(4 * (width + spiral.spacings) / width)


def substrate_capacitance(spiral, stack):
    """Capacitance of each turn to its own die's silicon.

    Plate term under each track plus one edge fringe (half of the
    Sakurai-Tamaru sidewall term) along the outer edge of the outer turn and
    the inner edge of the inner turn. Fringes between turns are shielded by
    the neighbouring turns and left out.
    """
    eps = EPS0 * stack.eps_r
    h = stack.dielectric_um
    plate = eps * spiral.widths * spiral.perimeters_um * 1e-6 / h
    fringe_per_m = eps * 1.40 * (stack.copper_um / h) ** 0.222
    fringe = np.zeros(spiral.turns)
    fringe[0] += fringe_per_m * 4 * spiral.outer_um * 1e-6
    fringe[-1] += fringe_per_m * 4 * max(spiral.inner_um, 0.0) * 1e-6
    return plate + fringe


# eddy loops in the thinned silicon
EDDY_RINGS = 4


def eddy_loops(name, outer_um, centre_um, stack):
    """Shorted square rings standing in for the eddy currents in the thinned silicon.

    The silicon under a coil site is cut into concentric rings of equal width
    in its mid-plane, each a shorted secondary loop coupled to every coil. This
    follows "A switched substrate-shield inductor for a wide-tuning-range
    mm-wave VCO in bulk CMOS" (Sections II and III-B, Fig. 6), where the
    substrate's induced currents are a lossy secondary with its own L and R.
    """
    width = outer_um / 2 / EDDY_RINGS
    loops = []
    for i in range(EDDY_RINGS):
        half = (i + 0.5) * width
        resistance = stack.silicon_ohm_m * 8 * half / (stack.silicon_um * 1e-6 * width)
        loops.append(Conductor(f"{name}r{i + 1}", np.array([half]), np.array([width]), tuple(centre_um),
                               stack.silicon_mid_um, stack.silicon_um, eddy_resistance=resistance))
    return loops


@dataclass
class Channel:
    """Coils and eddy loops with every turn's R, L, C and M, ready to solve or netlist.

    Nodes are named by coil: `NAME_p` is the outer terminal, `NAME_n` the inner
    one, `NAME_j` the node after turn j. Branch b runs from node_a[b] to
    node_b[b]; an eddy loop's branch has both ends on vss.
    """

    stack: Stack
    conductors: list
    inductance: np.ndarray = None
    branch_names: list = field(default_factory=list)
    node_a: list = field(default_factory=list)
    node_b: list = field(default_factory=list)
    resistance: list = field(default_factory=list)
    ladder: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    internal: list = field(default_factory=list)
    ladder_error: float = 0.0

    @property
    def coils(self):
        return [c for c in self.conductors if not c.eddy]

    def branches_of(self, name):
        return [i for i, b in enumerate(self.branch_names) if b.rsplit("_", 1)[0] == name]

    def lumped_inductance(self, first, second=None):
        """Sum of the coupled turn inductors, without the internal part held in the skin ladders."""
        rows = self.branches_of(first)
        cols = self.branches_of(second or first)
        return float(self.inductance[np.ix_(rows, cols)].sum())

    def internal_inductance(self, name):
        """Low-frequency inductance of a coil's skin ladders, which the skin effect takes away."""
        return float(sum(self.internal[i] for i in self.branches_of(name)))

    def dc_inductance(self, name):
        """Whole low-frequency inductance of a coil, as its netlist presents it."""
        return self.lumped_inductance(name) + self.internal_inductance(name)

    def coupling(self, first, second):
        mutual = self.lumped_inductance(first, second)
        return mutual / np.sqrt(self.dc_inductance(first) * self.dc_inductance(second))

    def dc_resistance(self, name):
        return float(sum(self.resistance[i] for i in self.branches_of(name)))


def build_channel(coils, stack=Stack(), eddy=True):
    """Assemble a channel from (name, spiral, centre_um, z_um) coil placements.

    Every coil gets an eddy loop under its footprint in the silicon unless a
    coil above or below at the same centre already has one.
    """
    conductors = [Conductor(name, spiral.half_sides_um, spiral.widths, tuple(centre), z, stack.copper_um,
                            spiral=spiral)
                  for name, spiral, centre, z in coils]
    if eddy:
        sites = {}
        for conductor in conductors:
            key = tuple(conductor.centre_um)
            sites[key] = max(sites.get(key, 0.0), conductor.spiral.outer_um)
        for index, (centre, outer) in enumerate(sites.items()):
            conductors += eddy_loops(f"eddy{index}", outer, centre, stack)

    channel = Channel(stack, conductors)
    channel.inductance = turn_inductance(conductors)
    ladders = {}
    worst = 0.0

    # branches turn by turn
    for conductor in conductors:
        name = conductor.name
        if conductor.eddy:
            channel.branch_names.append(f"{name}_1")
            channel.node_a.append("vss")
            channel.node_b.append("vss")
            channel.resistance.append(conductor.eddy_resistance)
            channel.ladder.append(np.zeros(0))
            continue
        spiral = conductor.spiral
        nodes = [f"{name}_p"] + [f"{name}_{j}" for j in range(1, spiral.turns)] + [f"{name}_n"]
        rdc = dc_resistance(spiral, stack)
        for j in range(spiral.turns):
            width = float(spiral.widths[j])
            if width not in ladders:
                ladders[width] = fit_ladder(width, stack)
                worst = max(worst, ladders[width][1])
            channel.branch_names.append(f"{name}_{j + 1}")
            channel.node_a.append(nodes[j])
            channel.node_b.append(nodes[j + 1])
            channel.resistance.append(float(rdc[j]))
            channel.ladder.append(ladders[width][0] * rdc[j])

        # turn-to-turn and substrate capacitance, split between each turn's ends
        for j, c in enumerate(interturn_capacitance(spiral, stack)):
            channel.capacitors.append((nodes[j], nodes[j + 1], c / 2))
            channel.capacitors.append((nodes[j + 1], nodes[j + 2], c / 2))
        node_c = np.zeros(spiral.turns + 1)
        for j, c in enumerate(substrate_capacitance(spiral, stack)):
            node_c[j] += c / 2
            node_c[j + 1] += c / 2
        for node, c in zip(nodes, node_c):
            channel.capacitors.append((node, "vss", c))
    channel.ladder_error = worst

    # The bar formula already holds the internal inductance, and the skin
    # ladder adds it again below its corners, so it is taken off the turn's
    # own term and kept in channel.internal.
    for b, fractions in enumerate(channel.ladder):
        internal = float(sum(r / (2 * np.pi * f) for r, f in zip(fractions, LADDER_CORNERS_HZ)))
        channel.inductance[b, b] -= internal
        channel.internal.append(internal)

    check_passive(channel.inductance)
    return channel


def check_passive(inductance):
    try:
        np.linalg.cholesky(inductance)
    except np.linalg.LinAlgError as exc:
        raise ValueError("turn inductance matrix is not positive definite") from exc


def series_impedance(channel, omega, rscale=1.0):
    """Each branch's resistance with its skin ladder, shape (freqs, branches)."""
    omega = np.atleast_1d(omega)[:, None]
    z = np.tile(np.array(channel.resistance) * rscale, (omega.shape[0], 1)).astype(complex)
    for b, fractions in enumerate(channel.ladder):
        for r, f in zip(fractions, LADDER_CORNERS_HZ):
            if r <= 0:
                continue
            rr = r * rscale
            jwl = 1j * omega[:, 0] * r / (2 * np.pi * f)
            z[:, b] += rr * jwl / (rr + jwl)
    return z


def solve(channel, freqs, resistors=(), capacitors=(), injections=(), rscale=1.0, cscale=1.0):
    """Nodal solution of the channel with external parts, node voltages by name.

    resistors and capacitors are (node, node, value) with vss as ground, scaled
    by rscale and cscale as the netlist scales them; injections are (node,
    amps) phasors.
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    omega = 2 * np.pi * freqs
    names = sorted({n for n in channel.node_a + channel.node_b if n != "vss"}
                   | {n for a, b, _ in list(resistors) + list(capacitors) + channel.capacitors
                      for n in (a, b) if n != "vss"})
    index = {n: i for i, n in enumerate(names)}
    nodes = len(names)
    branches = len(channel.branch_names)
    size = nodes + branches
    matrix = np.zeros((len(freqs), size, size), dtype=complex)

    def stamp(a, b, admittance):
        for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "vss" and q != "vss":
                matrix[:, index[p], index[q]] += s * admittance

    for a, b, r in resistors:
        stamp(a, b, 1 / (r * rscale))
    for a, b, c in list(channel.capacitors) + list(capacitors):
        stamp(a, b, 1j * omega * c * cscale)

    # branch currents leave node_a and enter node_b
    for k, (a, b) in enumerate(zip(channel.node_a, channel.node_b)):
        col = nodes + k
        if a != "vss":
            matrix[:, index[a], col] += 1
            matrix[:, col, index[a]] += 1
        if b != "vss":
            matrix[:, index[b], col] -= 1
            matrix[:, col, index[b]] -= 1
    z = series_impedance(channel, omega, rscale)
    matrix[:, nodes:, nodes:] -= 1j * omega[:, None, None] * channel.inductance[None, :, :]
    diag = np.arange(branches) + nodes
    matrix[:, diag, diag] -= z

    rhs = np.zeros((len(freqs), size), dtype=complex)
    for node, amps in injections:
        rhs[:, index[node]] += amps
    solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    voltages = {n: solution[:, i] for n, i in index.items()}
    voltages["vss"] = np.zeros(len(freqs), dtype=complex)
    return voltages
