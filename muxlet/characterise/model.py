from dataclasses import dataclass, field

# INDEX VALUES
# The kit's TIMING_DELAY_7x7ds1 and POWER_7x7ds1 templates, so that our tables
# can be compared with the kit's point by point.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)  # ns, 20 to 80 %
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)  # pF
# The kit's CONSTRAINT_4x4 and mpw_CONSTRAINT_4x4 templates
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)  # ns, 20 to 80 %


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt, ss, ff
    vdd: float  # V
    temp: float  # C


@dataclass
class Table:
    values: list  # [slew][load]
    slews: tuple = SLEWS
    loads: tuple = LOADS

    def at(self, slew, load):
        return self.values[self.slews.index(slew)][self.loads.index(load)]


@dataclass
class Arc:
    pin: str  # related pin
    output: str
    sense: str  # positive_unate, negative_unate or non_unate
    when: str | None  # Liberty condition on the side inputs, None for the default arc
    cell_rise: Table  # ns
    rise_transition: Table  # ns
    cell_fall: Table
    fall_transition: Table
    rise_power: Table  # internal energy, pJ
    fall_power: Table
    timing_type: str = "combinational"  # or rising_edge, falling_edge


@dataclass
class ConstraintTable:
    values: list  # ns, [constrained pin slew][related pin slew], or [slew] of a pulse width
    constrained: tuple = CONSTRAINT_SLEWS
    related: tuple | None = CONSTRAINT_SLEWS  # None for a pulse width


@dataclass
class Constraint:
    pin: str  # constrained pin
    related: str
    timing_type: str  # setup_falling, hold_falling, min_pulse_width, ...
    rise: ConstraintTable  # rise_constraint: the constrained pin's rise, or a high pulse
    fall: ConstraintTable | None = None


@dataclass
class PassivePower:
    """Internal energy of an input's edges while the output stays."""
    pin: str
    when: str
    rise: list  # pJ, one for each index slew
    fall: list
    slews: tuple = SLEWS


@dataclass
class Leakage:
    when: str  # Liberty condition on every input
    value: float  # pW


@dataclass
class Pin:
    name: str
    direction: str  # input or output
    function: str | None = None  # Liberty function of an output
    rise_capacitance: float | None = None  # pF, inputs only
    fall_capacitance: float | None = None
    clock: bool = False  # a latch's enable

    @property
    def capacitance(self):
        return max(self.rise_capacitance, self.fall_capacitance)


@dataclass
class CellResult:
    name: str
    area: float  # um2
    kind: str  # logic, tap or filler
    pins: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    passive: list = field(default_factory=list)
    latch: dict | None = None  # {"enable": pin, "data_in": pin} of a latch (IQ, IQN)

    @property
    def cell_leakage(self):
        return sum(item.value for item in self.leakage) / len(self.leakage) if self.leakage else 0.0


@dataclass
class Library:
    corner: Corner
    cells: list = field(default_factory=list)

    @property
    def name(self):
        return f"muxlet_{self.corner.name}"
