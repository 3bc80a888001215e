"""Square spiral geometry"""

from dataclasses import dataclass, field

import numpy as np

GRID_UM = 0.5
MIN_WIDTH_UM = 1.0
MIN_SPACING_UM = 1.0
MAX_OUTER_UM = 200.0


class GeometryError(ValueError):
    """A coil that cannot be drawn."""


@dataclass(frozen=True)
class Rules:
    """Drawing rules of the coil metal, in um."""

    grid_um: float = GRID_UM
    min_width_um: float = MIN_WIDTH_UM
    min_spacing_um: float = MIN_SPACING_UM
    max_outer_um: float = MAX_OUTER_UM


PUTIK_RULES = Rules()


def on_grid(value_um, grid_um=GRID_UM):
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-9


def snap(value_um, grid_um=GRID_UM):
    return float(np.floor(value_um / grid_um + 0.5) * grid_um)


def graduate(mean_um, chi, count, turns, grid_um=GRID_UM):
    """Spread `count` values linearly about their mean, the ends `turns * chi` apart.

    This is equation 5 of "Design and Optimization of Inductive-Coupling
    Links for 3-D-ICs" (Section III-B2) with the spread centred on the mean, so
    the inner hole stays where the uniform coil has it, which is the paper's
    reason for graduating at all. Turn 1 is the outer turn.
    """
    if count == 0:
        return np.zeros(0)
    if count == 1 or chi == 0:
        return np.full(count, float(mean_um))

    # Snap each offset symmetrically about zero, so the offsets still sum to
    # zero on the grid and the inner hole does not move.
    offset = turns * chi * (np.arange(count) / (count - 1) - 0.5)
    snapped = np.sign(offset) * np.floor(np.abs(offset) / grid_um + 0.5) * grid_um
    return mean_um + snapped


@dataclass(frozen=True)
class Spiral:
    """Square spiral of `turns` turns inside an outer size, dimensions in um."""

    outer_um: float
    turns: int
    width_um: float
    spacing_um: float
    chi_w: float = 0.0
    chi_s: float = 0.0
    rules: Rules = field(default=PUTIK_RULES, repr=False)
    widths: np.ndarray = field(init=False, repr=False, compare=False)
    spacings: np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self.check_inputs()
        grid = self.rules.grid_um
        widths = graduate(self.width_um, self.chi_w, self.turns, self.turns, grid)
        spacings = graduate(self.spacing_um, self.chi_s, self.turns - 1, self.turns, grid)
        object.__setattr__(self, "widths", widths)
        object.__setattr__(self, "spacings", spacings)
        self.check_drawn()

    # reject what cannot be drawn
    def check_inputs(self):
        if int(self.turns) != self.turns or self.turns < 1:
            raise GeometryError(f"turns must be a whole number of at least 1, got {self.turns}")
        for name in ("outer_um", "width_um", "spacing_um"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise GeometryError(f"{name} must be positive, got {value}")
            if not on_grid(value, self.rules.grid_um):
                raise GeometryError(f"{name} = {value} is off the {self.rules.grid_um} um grid")
        if self.outer_um > self.rules.max_outer_um:
            raise GeometryError(f"outer size {self.outer_um} um exceeds {self.rules.max_outer_um} um")
        for name in ("chi_w", "chi_s"):
            if not np.isfinite(getattr(self, name)):
                raise GeometryError(f"{name} must be finite")

    def check_drawn(self):
        rules = self.rules
        if self.widths.min() < rules.min_width_um - 1e-9:
            raise GeometryError(f"a turn is {self.widths.min()} um wide, below {rules.min_width_um} um "
                                f"(width {self.width_um} um, chi_w {self.chi_w})")
        if self.turns > 1 and self.spacings.min() < rules.min_spacing_um - 1e-9:
            raise GeometryError(f"a space is {self.spacings.min()} um, below {rules.min_spacing_um} um "
                                f"(spacing {self.spacing_um} um, chi_s {self.chi_s})")

        # Equation 3 of the same paper (Section III-A) carries an extra factor
        # of 2 on the track. The test here is the geometric one, an open hole.
        if self.inner_um <= 0:
            raise GeometryError(f"{self.turns} turns of {self.width_um} um with {self.spacing_um} um "
                                f"spacing close the inner hole of a {self.outer_um} um coil "
                                f"(self-intersecting, inner size {self.inner_um:g} um)")

    @property
    def track_um(self):
        return float(self.widths.sum() + self.spacings.sum())

    @property
    def inner_um(self):
        return self.outer_um - 2 * self.track_um

    @property
    def fill_factor(self):
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    @property
    def half_sides_um(self):
        """Half side of each turn's centre line, outer turn first."""
        edge = np.concatenate([[0.0], np.cumsum(self.widths[:-1] + self.spacings)])
        return self.outer_um / 2 - edge - self.widths / 2

    @property
    def perimeters_um(self):
        return 8 * self.half_sides_um

    def uniform(self):
        return Spiral(self.outer_um, self.turns, self.width_um, self.spacing_um, rules=self.rules)

    def drawn(self):
        """Sizes as drawn on the grid, each turn's width and each space listed outer turn first."""
        return dict(outer_um=float(self.outer_um), inner_um=round(float(self.inner_um), 6),
                    widths_um=[round(float(w), 6) for w in self.widths],
                    spacings_um=[round(float(s), 6) for s in self.spacings])

    def as_dict(self):
        return dict(outer_um=self.outer_um, turns=int(self.turns), width_um=self.width_um,
                    spacing_um=self.spacing_um, chi_w=round(self.chi_w, 6), chi_s=round(self.chi_s, 6),
                    drawn=self.drawn())

    @classmethod
    def from_dict(cls, values):
        return cls(float(values["outer_um"]), int(values["turns"]), float(values["width_um"]),
                   float(values["spacing_um"]), float(values.get("chi_w", 0.0)), float(values.get("chi_s", 0.0)))


def segments(half_sides_um, widths_um, centre_um=(0.0, 0.0), z_um=0.0):
    """Straight filaments of concentric square turns, outer turn first.

    Each turn circulates counter-clockwise seen from above, starting from the
    outer terminal, so two coils drawn here have a positive mutual inductance.
    Returns a dict of arrays in metres: axis (0 along x, 1 along y), lo and hi
    along the axis, perp (the other coordinate), z, sign, width and turn.
    """
    x0, y0 = centre_um
    rows = []
    for turn, (half, width) in enumerate(zip(half_sides_um, widths_um)):
        rows.append((0, x0 - half, x0 + half, y0 - half, +1, width, turn))
        rows.append((1, y0 - half, y0 + half, x0 + half, +1, width, turn))
        rows.append((0, x0 - half, x0 + half, y0 + half, -1, width, turn))
        rows.append((1, y0 - half, y0 + half, x0 - half, -1, width, turn))
    table = np.array(rows, dtype=float)
    return dict(axis=table[:, 0].astype(int), lo=table[:, 1] * 1e-6, hi=table[:, 2] * 1e-6,
                perp=table[:, 3] * 1e-6, z=np.full(len(rows), z_um * 1e-6), sign=table[:, 4],
                width=table[:, 5] * 1e-6, turn=table[:, 6].astype(int))
