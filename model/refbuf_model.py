import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import fsolve

BOLTZMANN = 1.380649e-23

# Node order of the nodal equations
NODES = ("tail", "d1", "out1", "cz", "out", "inp", "vbp", "vbt")
TAIL, D1, OUT1, CZ, OUT, INP, VBP, VBT = range(len(NODES))
LOAD = len(NODES)  # the load capacitor's own node follows

# Nodes that only the wake adds: the kicker's speed-up diodes and the mirror's input
WAKE_NODES = ("dp", "dt", "ibias", "vbn")
DP, DT, IBIAS, VBN = range(LOAD + 1, LOAD + 1 + len(WAKE_NODES))

# Drain, gate and source of each input device, INN's gate on REFOUT
INPUT_DEVICES = ((OUT1, INP, TAIL), (D1, OUT, TAIL))


class ModelError(ValueError):
    pass


class Curve:
    """One quantity against one voltage, tabulated from a DC sweep.

    Interpolated monotonically. Outside the sweep the end values hold. A table
    of quantities runs along its last axis.
    """

    def __init__(self, voltage, value):
        voltage = np.asarray(voltage, dtype=float)
        value = np.asarray(value, dtype=float)
        if voltage.size < 4 or value.ndim == 0 or voltage.size != value.shape[-1]:
            raise ModelError("a sweep needs four or more matching points")
        if np.any(np.diff(voltage) <= 0):
            raise ModelError("a sweep must run upwards")
        if not np.all(np.isfinite(value)):
            raise ModelError("a sweep holds a value that is not finite")
        self.low, self.high = voltage[0], voltage[-1]
        self.curve = PchipInterpolator(voltage, value, axis=-1)

    def __call__(self, voltage):
        return self.curve(np.clip(voltage, self.low, self.high))


class Law(Curve):
    """Drain current change of one device against the change of one terminal voltage.

    Tabulated from a DC sweep about the operating point. rest is the current
    at the operating point.
    """

    def __init__(self, change, current):
        super().__init__(change, current)
        if not self.low < 0 < self.high:
            raise ModelError("a device law must sweep upwards through its operating point")
        self.rest = float(self.curve(0.0))
        self.slope = float(self.curve.derivative()(0.0))

    @classmethod
    def square(cls, current, gm, span=0.4, points=161):
        """The square law through current with transconductance gm, off below cut-off."""
        change = np.linspace(-span, span, points)
        overdrive = 2 * current / gm
        return cls(change, current * np.maximum(1 + change / overdrive, 0) ** 2)

    @classmethod
    def linear(cls, slope, current=0.0, span=0.4):
        change = np.array([-span, -span / 2, span / 2, span])
        return cls(change, current + slope * change)

    def __call__(self, change):
        return super().__call__(change) - self.rest


class Channel(Curve):
    """Capacitances among an input device's drain, gate and source against the pair's change.

    Entry [i, j] is the charge on terminal i per volt at terminal j, both
    taken in the order drain, gate and source, as a change from the operating
    point. Tabulated from the sweep of the pair's law.
    """

    def __init__(self, change, table):
        table = np.asarray(table, dtype=float)
        if table.shape[:2] != (3, 3):
            raise ModelError("a channel needs a 3 by 3 table of capacitances")
        super().__init__(change, table)
        if not self.low < 0 < self.high:
            raise ModelError("a channel must sweep upwards through its operating point")
        self.rest = self.curve(0.0)

    def __call__(self, change):
        return super().__call__(change) - self.rest


class Switch:
    """A closed pass gate from its small-signal conductance against its channel voltage.

    The current from a to b is F(a) - F(b), where F is the conductance
    integrated from the sweep's start, as for a long channel whose gate and
    well are held. The two devices of a pass gate simply add.
    """

    def __init__(self, voltage, conductance):
        voltage = np.asarray(voltage, dtype=float)
        conductance = np.asarray(conductance, dtype=float)
        if voltage.size != conductance.size:
            raise ModelError("a switch needs one conductance for each voltage")
        if np.any(conductance < 0):
            raise ModelError("a switch's conductance is negative somewhere in its sweep")
        steps = np.diff(voltage) * (conductance[1:] + conductance[:-1]) / 2
        self.integral = Curve(voltage, np.concatenate([[0.0], np.cumsum(steps)]))

    def current(self, a, b):
        return self.integral(a) - self.integral(b)


@dataclass(frozen=True)
class Core:
    """The two-stage core at one operating point.

    Currents in A, conductances in S, capacitances in F, resistances in ohm.
    Laws give current changes in A for voltage changes in V.
    """

    i_tail: float            # tail current, the first stage's slew current
    i_stage2: float          # common-source device, equal to the load's current
    pair: Law                # input device against its source, gate and well held
    gm_pair: float           # input device against its gate
    mirror: Law              # mirror diode against d1
    mirror_out: Law          # mirror output device against d1
    stage2: Law              # common-source device against OUT1
    g_out1: float            # first-stage output conductance
    g_out: float             # second-stage output conductance
    load: Law                # PMOS load against VBP
    vbp_diode: Law           # VBP diode against VBP
    tail: Law                # tail against VBT
    vbt_diode: Law           # VBT diode against VBT
    r_zero: float            # nulling resistor Rz
    capacitance: np.ndarray  # nodal capacitance matrix over NODES, wiring included
    r_load: float            # series resistor of the load
    c_load: float            # load capacitor
    r_source: float = 1e3    # REFIN source
    levels: dict = None      # operating-point voltage of each node, for the wake
    swings: dict = None      # own capacitance of a node against its voltage, for the wake
    pair_gate: Curve = None  # input device's gate-source capacitance against the pair's change, for the wake
    channel: Channel = None  # input device's own capacitances against the pair's change

    @property
    def gm_stage2(self):
        return self.stage2.slope

    @property
    def c_miller(self):
        """Cc with the common-source device's gate-drain capacitance beside it."""
        return -self.capacitance[CZ, OUT] - self.capacitance[OUT1, OUT]

    @property
    def c_out1(self):
        """OUT1 to ground: a row sum of the nodal matrix leaves out the couplings."""
        return self.capacitance[OUT1].sum()

    @property
    def c_out(self):
        return self.capacitance[OUT].sum() + self.c_load

    @classmethod
    def textbook(cls, i_tail, gm_pair, i_stage2, gm_stage2, c_miller, c_out1, c_out, r_zero,
                 g_out1=1e-9, g_out=1e-9, pair=None, stage2=None, small=20e-15):
        """A Miller two-stage from its textbook parameters, with the bias nodes held.

        Every other node gets the small capacitance, the mirror is fast and
        linear, and the load sits on REFOUT with no series resistor to speak of.
        pair and stage2 default to square laws through the operating point.
        The bias gates are held by 1 mS, and the load and tail currents do not
        follow them.
        """
        capacitance = np.diag([small] * len(NODES))
        capacitance[OUT1, OUT1] = c_out1
        capacitance[OUT, OUT] = c_out + c_miller
        capacitance[CZ, CZ] = small + c_miller
        capacitance[CZ, OUT] = capacitance[OUT, CZ] = -c_miller
        mirror = Law.square(i_tail / 2, 10 * gm_pair)
        return cls(
            i_tail=i_tail, i_stage2=i_stage2,
            pair=pair or Law.square(i_tail / 2, gm_pair), gm_pair=gm_pair,
            mirror=mirror, mirror_out=mirror,
            stage2=stage2 or Law.square(i_stage2, gm_stage2),
            g_out1=g_out1, g_out=g_out, load=Law.linear(0.0, i_stage2), vbp_diode=Law.linear(-1e-3),
            tail=Law.linear(0.0, i_tail), vbt_diode=Law.linear(-1e-3),
            r_zero=r_zero, capacitance=capacitance, r_load=1.0, c_load=small,
        )

    def scaled(self, node_a, node_b, factor):
        """The same core with the capacitance between two nodes, or of one to ground, scaled."""
        capacitance = self.capacitance.copy()
        if node_a == node_b:
            capacitance[node_a, node_a] += (factor - 1) * capacitance[node_a].sum()
        else:
            coupling = -capacitance[node_a, node_b]
            for i, j in ((node_a, node_b), (node_b, node_a)):
                capacitance[i, j] -= (factor - 1) * coupling
                capacitance[i, i] += (factor - 1) * coupling
        return replace(self, capacitance=capacitance)


# PARAMETERS FROM THE CORE'S RUNS
def core_from_runs(operating_point, admittance, frequency, load_admittance, laws, levels=None, swings=None,
                   pair_gate=None, channel=None):
    """The core from its operating point, nodal admittance matrix and device sweeps.

    admittance[i, j] is the current driven into node i per volt at node j, at
    the frequency given. Real parts are conductances and transconductances,
    imaginary parts over omega are capacitances. laws holds the pair, mirror,
    mirror_out, stage2, load, vbp_diode, tail and vbt_diode sweeps as Law
    objects of the drain current's magnitude. levels, swings and pair_gate
    are only needed for the wake. Without a channel the capacitances hold
    their operating-point values.
    """
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (len(NODES), len(NODES)):
        raise ModelError(f"admittance matrix is {admittance.shape}, expected {len(NODES)} square")
    omega = 2 * math.pi * frequency
    conductance = admittance.real
    capacitance = admittance.imag / omega

    gm_pair = conductance[OUT1, INP]
    g_zero = -conductance[CZ, OUT1]
    gm_load = conductance[OUT, VBP]
    gm_tail = conductance[TAIL, VBT]
    checks = {
        "pair gm": gm_pair, "Rz conductance": g_zero, "load gm": gm_load, "tail gm": gm_tail,
        "VBP diode": conductance[VBP, VBP], "VBT diode": conductance[VBT, VBT],
        "common-source gm": conductance[OUT, OUT1], "mirror gm": conductance[D1, D1],
    }
    for name, value in checks.items():
        if not value > 0:
            raise ModelError(f"{name} is {value:g} S; the admittance columns are not those of the core")
    if np.any(np.diag(capacitance) <= 0):
        raise ModelError("a node has no capacitance")

    # the sweeps and the admittance runs must describe the same devices
    measured = {
        "stage2": conductance[OUT, OUT1], "mirror_out": conductance[OUT1, D1],
        "load": -gm_load, "tail": -gm_tail,
        "vbp_diode": -conductance[VBP, VBP], "vbt_diode": -conductance[VBT, VBT],
    }
    for name, gm in measured.items():
        if abs(laws[name].slope / gm - 1) > 0.05:
            raise ModelError(f"the {name} sweep's slope {laws[name].slope:g} S differs from its gm {gm:g} S")

    # The admittance runs add about 10 fF of wiring to each coupling, so only those through the channel are compared.
    if channel is not None:
        terminals = INPUT_DEVICES[0]
        for i, j in ((0, 1), (0, 2), (1, 2), (2, 1)):
            swept, run = channel.rest[i, j], capacitance[terminals[i], terminals[j]]
            if abs(swept / run - 1) > 0.1:
                raise ModelError(f"the input device's {'dgs'[i]}{'dgs'[j]} capacitance {swept:g} F from its sweep "
                                 f"differs from {run:g} F in the admittance runs")

    c_load = load_admittance.imag / omega
    if min(operating_point["i_tail"], operating_point["i_cs"]) <= 0 or c_load <= 0 or operating_point["r_load"] <= 0:
        raise ModelError("an operating-point current or the load is not positive")
    return Core(
        i_tail=operating_point["i_tail"],
        i_stage2=operating_point["i_cs"],
        pair=laws["pair"],
        gm_pair=gm_pair,
        mirror=laws["mirror"],
        mirror_out=laws["mirror_out"],
        stage2=laws["stage2"],
        g_out1=conductance[OUT1, OUT1] - g_zero,
        g_out=conductance[OUT, OUT],
        load=laws["load"],
        vbp_diode=laws["vbp_diode"],
        tail=laws["tail"],
        vbt_diode=laws["vbt_diode"],
        r_zero=1 / g_zero,
        capacitance=capacitance,
        r_load=operating_point["r_load"],
        c_load=c_load,
        levels=levels,
        swings=swings,
        pair_gate=pair_gate,
        channel=channel,
    )


# NODAL EQUATIONS
def node_currents(core, v, v_source, v_inn=None, legs=(0.0, 0.0)):
    """Currents into each node from the devices, for node voltage changes v.

    The pair's law is taken against its source with the well on VDD, so a gate
    change counts as gm_pair / slope of a source change. INN is REFOUT unless
    v_inn breaks the loop there. legs are the changes of the mirror legs'
    currents out of VBP and VBT, which only the wake moves.
    """
    v_inn = v[OUT] if v_inn is None else v_inn
    well = core.pair.slope / core.gm_pair
    i_p = core.pair(v[TAIL] - v[INP] / well)
    i_n = core.pair(v[TAIL] - v_inn / well)
    i_mirror = core.mirror_out(v[D1])
    i_stage2 = core.stage2(v[OUT1])
    i_source = core.load(v[VBP])
    i_rz = (v[OUT1] - v[CZ]) / core.r_zero
    i_load = (v[OUT] - v[LOAD]) / core.r_load

    # Output conductance scales with the devices' current, so that it vanishes
    # with them as the wake starts and keeps its value at the operating point.
    first = core.pair.rest + core.mirror_out.rest
    second = core.stage2.rest + core.load.rest
    g_out1 = core.g_out1 * (first + i_p + i_mirror) / first
    g_out = core.g_out * (second + i_stage2 + i_source) / second
    return np.array([
        core.tail(v[VBT]) - i_p - i_n,
        i_n - core.mirror(v[D1]),
        i_p - i_mirror - g_out1 * v[OUT1] - i_rz,
        i_rz,
        i_source - i_stage2 - g_out * v[OUT] - i_load,
        (v_source - v[INP]) / core.r_source,
        core.vbp_diode(v[VBP]) - legs[0],
        core.vbt_diode(v[VBT]) - legs[1],
        i_load,
    ])


def capacitance_matrix(core):
    capacitance = np.zeros((LOAD + 1, LOAD + 1))
    capacitance[:LOAD, :LOAD] = core.capacitance
    capacitance[LOAD, LOAD] = core.c_load
    return capacitance


def nodal_capacitance(core, v):
    """The capacitance matrix for node changes v, with each input device's channel at its own state.

    A large step turns one input device off while the other carries the whole
    tail current, and the channel charge of each follows its current.
    """
    capacitance = capacitance_matrix(core)
    if core.channel is None:
        return capacitance
    well = core.pair.slope / core.gm_pair
    for terminals in INPUT_DEVICES:
        gate = terminals[1]
        capacitance[np.ix_(terminals, terminals)] += core.channel(v[TAIL] - v[gate] / well)
    return capacitance


def steady_state(core, level):
    """Node changes with REFIN held level volts from the operating point."""
    guess = np.zeros(LOAD + 1)
    guess[[INP, OUT, TAIL, LOAD]] = level
    state, _, status, message = fsolve(lambda v: node_currents(core, v, level), guess, full_output=True)
    if status != 1:
        raise ModelError(f"no steady state at {level:+g} V: {message}")
    return state


def step_response(core, step, duration, start=None, edge=1e-9, points=20001):
    """REFOUT's change for a REFIN step with a linear edge, from start (default: the operating point)."""
    start = np.zeros(LOAD + 1) if start is None else np.asarray(start, dtype=float)
    base = start[INP]

    def source(t):
        return base + step * min(max(t / edge, 0.0), 1.0)

    def slope(t, v):
        return np.linalg.solve(nodal_capacitance(core, v), node_currents(core, v, source(t)))

    time = np.linspace(0, duration, points)
    solution = solve_ivp(slope, (0, duration), start, method="LSODA", t_eval=time,
                         rtol=1e-5, atol=1e-7, max_step=edge * 2)
    if not solution.success:
        raise ModelError(f"step response: {solution.message}")
    return solution.t, solution.y[OUT]


def settle_time(time, value, band=1e-3):
    """Seconds until the value stays within band of its last value."""
    error = np.abs(np.asarray(value) - value[-1])
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        raise ModelError("the response starts within the band: no step")
    k = int(outside[-1])
    if k + 1 >= len(time):
        raise ModelError("the response has not settled in the time solved")
    weight = (error[k] - band) / (error[k] - error[k + 1])
    return float(time[k] + weight * (time[k + 1] - time[k]))


def settling(core, step, duration=2e-6, band=1e-3):
    """Settling time of a step that ends at the core's operating point."""
    time, out = step_response(core, step, duration, start=steady_state(core, -step))
    return settle_time(time, out, band), time, out


# SMALL SIGNAL
def loop_gain(core, frequency, delta=1e-7):
    """Loop gain of the follower broken at INN's gate, from the linearised nodal equations."""
    size = LOAD + 1
    rest = np.zeros(size)
    jacobian = np.empty((size, size))
    for k in range(size):
        nudge = np.zeros(size)
        nudge[k] = delta
        jacobian[:, k] = (node_currents(core, rest + nudge, 0.0, 0.0)
                          - node_currents(core, rest - nudge, 0.0, 0.0)) / (2 * delta)
    drive = (node_currents(core, rest, 0.0, delta) - node_currents(core, rest, 0.0, -delta)) / (2 * delta)
    capacitance = capacitance_matrix(core)
    response = []
    for f in np.atleast_1d(frequency):
        v = np.linalg.solve(2j * math.pi * f * capacitance - jacobian, drive)
        response.append(-v[OUT])
    return np.array(response)


def two_pole(core):
    """The textbook figures of a Miller two-stage: GBW, second pole and the Rz-Cc zero, in Hz."""
    c1, c2, cc = core.c_out1, core.c_out, core.c_miller
    gm2 = core.gm_stage2
    return {
        "gbw_hz": core.gm_pair / (2 * math.pi * cc),
        "p2_hz": gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2))),
        "zero_hz": 1 / (2 * math.pi * cc * (1 / gm2 - core.r_zero)),
    }


# SLEW
def slew_rates(core):
    """Rising and falling slew rates at REFOUT, V/s.

    The tail current charges Cc either way. Rising, the output is also limited
    by the load's current into everything on REFOUT. Falling, the common-source
    device can sink far more than the tail delivers.
    """
    internal = core.i_tail / core.c_miller
    return {"rise": min(internal, core.i_stage2 / core.c_out), "fall": internal}


# STATIC ACCURACY
def follower_error(dc_gain_db, level):
    """Static error of a unity-gain follower of open-loop gain A: level / (1 + A)."""
    return level / (1 + 10 ** (dc_gain_db / 20))


def offset_sigma(pair_area, mirror_area, pair_coefficient, mirror_coefficient, gm_ratio):
    """Input offset sigma of the first stage from threshold mismatch, V.

    A coefficient (V um) over the root of a device's area (um2) is that
    device's own threshold sigma, so the two sides of the pair differ by root 2
    times it. The mirror's difference reaches the input scaled by
    gm_mirror / gm_pair.
    """
    if min(pair_area, mirror_area, pair_coefficient, mirror_coefficient, gm_ratio) <= 0:
        raise ModelError("an area, a mismatch coefficient or the gm ratio is not positive")
    pair = pair_coefficient ** 2 / pair_area
    mirror = (mirror_coefficient * gm_ratio) ** 2 / mirror_area
    return math.sqrt(2 * (pair + mirror))


def offset_at_output(sigma_input, dc_gain_db, spread=3):
    """Output offset bound: spread times the input offset sigma, scaled by A / (1 + A)."""
    gain = 10 ** (dc_gain_db / 20)
    return spread * sigma_input * gain / (1 + gain)


# NOISE
def output_noise(frequency, input_density, closed_loop):
    """RMS output noise from an input-referred density (V/sqrt(Hz)) shaped by the closed loop."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise needs two or more rising frequencies")
    power = (np.asarray(input_density) * np.abs(np.asarray(closed_loop))) ** 2
    return math.sqrt(float(np.trapezoid(power, frequency)))


def closed_loop(core, frequency):
    """REFIN to REFOUT of the follower, from the model's loop gain."""
    loop = loop_gain(core, frequency)
    return loop / (1 + loop)


def thermal_density(gm, temperature_c, gamma=2 / 3):
    """Input-referred thermal density of one device, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * gamma / gm)


# WAKE
def capacitance_at(capacitance, voltage):
    """A capacitance given as a constant or as a Curve against the node's voltage."""
    return capacitance(voltage) if callable(capacitance) else capacitance


@dataclass(frozen=True)
class PdBuffer:
    """The two inverters from PD to PDI, with PD stepped to its low level.

    first is the current into PDB against PDB with PD low, and second the
    current out of PDI against PDI with PDB high. Capacitances are constants
    or Curves against the node's voltage.
    """

    vdd: float
    c_pdb: object        # PDB, PD included
    c_pd_pdb: float      # PD to PDB, the first stage's gate overlap, with PDB at VSS
    c_pdi: object        # PDI with its MIM and every power-down gate
    first: Curve
    second: Curve
    trip: float          # PDB at which the unloaded second stage passes half the supply
    pd_low: float = 0.3  # PD's low level over VDD


def charge_time(capacitance, current, start, stop, points=2001):
    """Seconds for a current into a node to carry it from start to stop: the integral of C dV / I."""
    voltage = np.linspace(start, stop, points)
    drive = current(voltage) * np.sign(stop - start)
    if np.any(drive <= 0):
        raise ModelError(f"the current stops before the node gets from {start:.3g} V to {stop:.3g} V")
    return float(abs(np.trapezoid(capacitance_at(capacitance, voltage) / drive, voltage)))


def pd_lag(buffer):
    """PD falling to PDI at half the supply, s.

    PD's edge pulls PDB below VSS through the first stage's overlap. The first
    stage then charges PDB to the second stage's trip point, and the second
    discharges PDI to half the supply with PDB taken as high.
    """
    dip = -buffer.c_pd_pdb * (1 - buffer.pd_low) * buffer.vdd / capacitance_at(buffer.c_pdb, 0.0)
    rise = charge_time(buffer.c_pdb, buffer.first, dip, buffer.trip)
    fall = charge_time(buffer.c_pdi, lambda voltage: -buffer.second(voltage), buffer.vdd, buffer.vdd / 2)
    return rise + fall


@dataclass(frozen=True)
class Wake:
    """What acts only while the buffer wakes: the PD buffer, the mirror's input and the kicker.

    Once PDI is down, IBIAS charges its node and, through the cascode
    resistor, VBN, until the mirror's input unit takes the whole bias current.
    Every leg copies that unit. While kicked, each PMOS bias gate has units
    more diodes and legs on a node of its own (dp, dt), joined to it by a pass
    gate. Currents in A, voltages in V, and capacitances in F, as constants or
    as Curves against the node's voltage.
    """

    buffer: PdBuffer
    i_bias: float       # bench current into IBIAS
    r_cascode: float    # IBIAS to VBN
    c_ibias: object     # IBIAS with the kicker's cascode gates
    c_vbn: object
    unit: Law           # mirror input unit against VBN, its cascode gate riding the resistor's drop
    v_ibias: float      # operating point of IBIAS
    v_vbn: float        # operating point of VBN
    c_dp: object
    c_dt: object
    vbp_switch: Switch
    vbt_switch: Switch
    units: int = 3      # speed-up diodes and legs on each bias gate


def wake_levels(core, wake):
    """Operating-point voltage of every node of the wake, in node order."""
    if not core.levels:
        raise ModelError("the core has no operating-point levels to wake to")
    return np.array([core.levels[node] for node in NODES] + [core.levels["out"]]
                    + [core.levels["vbp"], core.levels["vbt"], wake.v_ibias, wake.v_vbn])


def wake_start(core, wake):
    """Node changes from the operating point in a steady power-down.

    The signal nodes and the mirror's input sit at VSS, the PMOS bias gates
    and the speed-up diodes at VDD, and REFIN where it is.
    """
    levels = wake_levels(core, wake)
    start = -levels
    start[INP] = 0.0
    start[[VBP, VBT, DP, DT]] += wake.buffer.vdd
    return start


def scale_coupling(matrix, a, b, factor):
    """Scale the capacitance that node a sees towards node b, keeping a's capacitance to ground."""
    matrix[a, a] -= (factor - 1) * matrix[a, b]
    matrix[a, b] *= factor


def wake_capacitance(core, wake, v, levels):
    """The nodal capacitance matrix of the waking buffer, for node changes v.

    The tail's couplings run through device channels, so they follow each
    device's state: those of an input device with its gate-source capacitance,
    those of the tail device with its current. Every other swinging node's own
    capacitance follows its voltage, and its couplings scale with the root of
    its own and the other node's change, which keeps the matrix definite.
    """
    size = LOAD + 1 + len(WAKE_NODES)
    matrix = np.zeros((size, size))
    matrix[:LOAD + 1, :LOAD + 1] = capacitance_matrix(core)
    if core.pair_gate is not None:
        well = core.pair.slope / core.gm_pair
        for gate, drain in ((INP, OUT1), (OUT, D1)):
            factor = core.pair_gate(v[TAIL] - v[gate] / well) / core.pair_gate(0.0)
            for node in (gate, drain):
                scale_coupling(matrix, TAIL, node, factor)
                scale_coupling(matrix, node, TAIL, factor)
    factor = 1 + core.tail(v[VBT]) / core.tail.rest
    scale_coupling(matrix, TAIL, VBT, factor)
    scale_coupling(matrix, VBT, TAIL, factor)

    scale = np.ones(size)
    for node, curve in (core.swings or {}).items():
        k = NODES.index(node)
        scale[k] = math.sqrt(curve(levels[k] + v[k]) / curve(levels[k]))
    for node, capacitance in ((DP, wake.c_dp), (DT, wake.c_dt), (IBIAS, wake.c_ibias), (VBN, wake.c_vbn)):
        matrix[node, node] = capacitance_at(capacitance, levels[node] + v[node])
    return matrix * np.outer(scale, scale)


def wake_currents(core, wake, v, kicked, levels):
    """Currents into each node of the waking buffer, for node changes v from the operating point.

    Every leg carries its own operating-point current times the mirror input
    unit's share of the bias current.
    """
    currents = np.zeros(v.size)

    # mirror input
    i_resistor = (wake.v_ibias + v[IBIAS] - wake.v_vbn - v[VBN]) / wake.r_cascode
    i_unit = wake.unit.rest + wake.unit(v[VBN])
    currents[IBIAS] = wake.i_bias - i_resistor
    currents[VBN] = i_resistor - i_unit

    # core and its bias gates
    share = i_unit / wake.i_bias - 1
    legs = (core.vbp_diode.rest * share, core.vbt_diode.rest * share)
    currents[:LOAD + 1] = node_currents(core, v[:LOAD + 1], 0.0, legs=legs)

    # speed-up diodes and their switches
    if kicked:
        for node, gate, diode, leg, switch in ((DP, VBP, core.vbp_diode, legs[0], wake.vbp_switch),
                                               (DT, VBT, core.vbt_diode, legs[1], wake.vbt_switch)):
            i_switch = switch.current(levels[node] + v[node], levels[gate] + v[gate])
            currents[node] = wake.units * (diode(v[node]) - leg) - i_switch
            currents[gate] += i_switch
    return currents


def wake_response(core, wake, kick, duration=1.5e-6, points=15001, nodes=False, most_steps=200000):
    """REFOUT against time from PD falling, s and V, with KICK falling kick seconds after PD.

    The nodes are released as PDI falls, the kicker's switches close then and
    open when KICK falls. With nodes, every node's voltage comes back as well.
    """
    lag = pd_lag(wake.buffer)
    levels = wake_levels(core, wake)
    steps = [0]

    def slope(kicked):
        def rate(t, v):
            # A wake that runs away makes the solver crawl, so it is stopped here.
            steps[0] += 1
            if steps[0] > most_steps:
                raise ModelError(f"wake: no solution after {most_steps} evaluations, at {(t + lag) * 1e9:.1f} ns")
            return np.linalg.solve(wake_capacitance(core, wake, v, levels), wake_currents(core, wake, v, kicked, levels))
        return rate

    span = duration - lag
    release = min(max(kick - lag, 0.0), span)
    grid = np.linspace(0, span, points)
    state = wake_start(core, wake)
    times, values = [], []
    for begin, end, kicked in ((0.0, release, True), (release, span, False)):
        if end <= begin:
            continue
        inside = grid[(grid > begin) & (grid < end)]
        solution = solve_ivp(slope(kicked), (begin, end), state, method="LSODA",
                             t_eval=np.concatenate([[begin], inside, [end]]), rtol=1e-5, atol=1e-7, max_step=2e-9)
        if not solution.success:
            raise ModelError(f"wake: {solution.message}")
        state = solution.y[:, -1]
        times.append(solution.t[:-1])
        values.append(solution.y[:, :-1])
    times.append([span])
    values.append(state[:, None])
    time = np.concatenate(times) + lag
    voltages = np.concatenate(values, axis=1) + levels[:, None]
    return (time, voltages) if nodes else (time, voltages[OUT])


def ready_window(lag, n_kick, n_wait, period, high_share=0.5, synchroniser=2):
    """KICK falling and READY rising after PD falls, s, over every phase of CLK against PDI.

    The gated clock's first edge comes as PDI falls if CLK is high then, and
    otherwise with CLK's next rise. KICK falls on edge synchroniser + n_kick and
    READY rises n_wait edges later. ready_lost_edge is READY's latest if the
    edge that comes as PDI falls is lost to the flops' reset recovery.
    """
    kick_edge = synchroniser + n_kick
    ready_edge = kick_edge + n_wait
    return {
        "kick_end": (lag + (kick_edge - 1 - high_share) * period, lag + (kick_edge - high_share) * period),
        "ready": (lag + (ready_edge - 1 - high_share) * period, lag + (ready_edge - high_share) * period),
        "ready_lost_edge": lag + ready_edge * period,
    }


# SECOND REFERENCE LEVEL
@dataclass(frozen=True)
class Level:
    """The string, its foot switch and the mux from REFIN to INP.

    units holds the string's resistors from the foot up, the top one short by
    the source. direct and tap give a closed mux switch's conductance against
    its channel voltage, for SELECT8 and for a tap. Resistances in ohm,
    conductances in S, and capacitances in F.
    """

    units: tuple
    r_foot: float
    direct: Curve
    tap: Curve
    c_direct: float          # the block's own at INP, direct path alone
    c_both: float            # direct path and tap together
    c_tap: float             # tap alone, with the foot on
    r_source: float = 1e3    # REFIN source

    def below(self, k):
        """Tap k to VSS, foot included."""
        return sum(self.units[:k]) + self.r_foot

    def above(self, k):
        """Tap k to the source ahead of REFIN."""
        return self.r_source + sum(self.units[k:])

    def capacitance(self, direct, tap):
        return {(True, False): self.c_direct, (True, True): self.c_both, (False, True): self.c_tap}[(direct, tap)]


def tap_ratio(level, k):
    """Tap k over the source: R_below / (R_source + R_string)."""
    return level.below(k) / (level.below(k) + level.above(k))


def level_ratio(level, k, gain):
    """REFOUT over the source with tap k selected: the tap's ratio times A / (1 + A)."""
    return tap_ratio(level, k) * gain / (1 + gain)


def tap_resistance(level, k):
    """Thevenin resistance of tap k with the foot on: R_above in parallel with R_below."""
    above, below = level.above(k), level.below(k)
    return above * below / (above + below)


def inp_source(level, k, source, direct, tap, foot):
    """Voltage and resistance that INP sees through the closed mux switches, V and ohm.

    Each switch is taken at the voltage of its string node with INP open.
    With both closed, INP sits between REFIN and the tap, set by the two paths.
    """
    if not (direct or tap):
        raise ModelError("INP floats with every mux switch open")
    g_source = 1 / level.r_source
    g_up = 1 / sum(level.units[k:])
    g_down = 1 / level.below(k) if foot else 0.0

    # nodes REFIN and tap
    string = np.array([[g_source + g_up, -g_up], [-g_up, g_up + g_down]])
    refin, node = np.linalg.solve(string, [g_source * source, 0.0])

    # INP joins them through the closed switches
    matrix = np.zeros((3, 3))
    matrix[:2, :2] = string
    for row, conductance in ((0, level.direct(refin) if direct else 0.0), (1, level.tap(node) if tap else 0.0)):
        matrix[row, row] += conductance
        matrix[2, 2] += conductance
        matrix[row, 2] -= conductance
        matrix[2, row] -= conductance
    voltage = np.linalg.solve(matrix, [g_source * source, 0.0, 0.0])[2]
    resistance = np.linalg.solve(matrix, [0.0, 0.0, 1.0])[2]
    return float(voltage), float(resistance)


def direct_path(core, level, source):
    """The core behind the level block's direct path, as the sequencer sets it with HG low.

    INP sees the source through the closed SELECT8 switch, taken at the
    source's level, and carries the block's own capacitance beside the core's.
    The foot is open, so the string carries no current.
    """
    capacitance = core.capacitance.copy()
    capacitance[INP, INP] += level.c_direct
    return replace(core, r_source=level.r_source + 1 / float(level.direct(source)), capacitance=capacitance)


def level_phases(level, k, source, rising, close, open_at, foot):
    """INP's source through an HG change at tap k, as (start, voltage, resistance, capacitance) from the clock edge.

    The new path's switch closes at close and the old one's opens at open_at.
    The foot turns on at foot as HG rises, and off as it falls.
    """
    state = {"direct": rising, "tap": not rising, "foot": not rising}
    changes = {"close": ("tap" if rising else "direct", True), "open": ("direct" if rising else "tap", False),
               "foot": ("foot", rising)}
    states = [(0.0, dict(state))]
    for instant, event in sorted(((close, "close"), (open_at, "open"), (foot, "foot"))):
        switch, closed = changes[event]
        state[switch] = closed
        states.append((instant, dict(state)))
    return [(start, *inp_source(level, k, source, now["direct"], now["tap"], now["foot"]),
             level.capacitance(now["direct"], now["tap"])) for start, now in states]


def driven_response(core, phases, rest, duration, points=20001):
    """REFOUT's change while INP is driven through each phase's source in turn.

    phases are (start, voltage, resistance, capacitance): from start on, INP
    sees the voltage through the resistance and carries the capacitance beside
    the core's own. rest is INP's level at the core's operating point. The
    response starts in the first phase's steady state.
    """
    def phase_core(resistance, extra):
        capacitance = core.capacitance.copy()
        capacitance[INP, INP] += extra
        return replace(core, r_source=resistance, capacitance=capacitance)

    def slope(driven, drive):
        return lambda t, v: np.linalg.solve(nodal_capacitance(driven, v), node_currents(driven, v, drive))

    state = steady_state(phase_core(*phases[0][2:]), phases[0][1] - rest)
    grid = np.linspace(0, duration, points)
    ends = [phase[0] for phase in phases[1:]] + [duration]
    times, values = [], []
    for (begin, voltage, resistance, extra), end in zip(phases, ends):
        if end <= begin:
            continue
        inside = grid[(grid > begin) & (grid < end)]
        solution = solve_ivp(slope(phase_core(resistance, extra), voltage - rest), (begin, end), state,
                             method="LSODA", t_eval=np.concatenate([[begin], inside, [end]]),
                             rtol=1e-5, atol=1e-7, max_step=2e-9)
        if not solution.success:
            raise ModelError(f"level change: {solution.message}")
        state = solution.y[:, -1]
        times.append(solution.t[:-1])
        values.append(solution.y[OUT, :-1])
    times.append([duration])
    values.append([state[OUT]])
    return np.concatenate(times), np.concatenate(values)


def level_change(core, level, k, source, rest, rising, close, open_at, foot, duration):
    """REFOUT's change from the clock edge of an HG change at tap k, s and V."""
    return driven_response(core, level_phases(level, k, source, rising, close, open_at, foot), rest, duration)


def node_jacobian(core, delta=1e-7):
    """The nodal equations linearised about the operating point."""
    size = LOAD + 1
    jacobian = np.empty((size, size))
    for k in range(size):
        nudge = np.zeros(size)
        nudge[k] = delta
        jacobian[:, k] = (node_currents(core, nudge, 0.0) - node_currents(core, -nudge, 0.0)) / (2 * delta)
    return jacobian


def source_response(core, frequency, delta=1e-7):
    """REFOUT per volt of the source ahead of INP, through its resistance and INP's capacitance."""
    rest = np.zeros(LOAD + 1)
    jacobian = node_jacobian(core, delta)
    drive = (node_currents(core, rest, delta) - node_currents(core, rest, -delta)) / (2 * delta)
    capacitance = capacitance_matrix(core)
    return np.array([np.linalg.solve(2j * math.pi * f * capacitance - jacobian, drive)[OUT]
                     for f in np.atleast_1d(frequency)])


def input_admittance(core, frequency):
    """Current into INP per volt of an ideal source on it, with the loop closed."""
    driven = replace(core, r_source=math.inf)
    jacobian = node_jacobian(driven)
    capacitance = capacitance_matrix(driven)
    others = [n for n in range(LOAD + 1) if n != INP]
    admittance = []
    for f in np.atleast_1d(frequency):
        matrix = 2j * math.pi * f * capacitance - jacobian
        v = np.zeros(LOAD + 1, dtype=complex)
        v[INP] = 1
        v[others] = np.linalg.solve(matrix[np.ix_(others, others)], -matrix[others, INP])
        admittance.append(matrix[INP] @ v)
    return np.array(admittance)


def resistor_density(resistance, temperature_c):
    """Thermal noise density of a resistance, the root of 4kTR, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)
