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


class ModelError(ValueError):
    pass


class Law:
    """Drain current change of one device against the change of one terminal voltage.

    Tabulated from a DC sweep about the operating point and interpolated
    monotonically. Outside the sweep the end values hold.
    """

    def __init__(self, change, current):
        change = np.asarray(change, dtype=float)
        current = np.asarray(current, dtype=float)
        if change.size < 4 or change.size != current.size:
            raise ModelError("a device law needs four or more matching points")
        if not (change[0] < 0 < change[-1]) or np.any(np.diff(change) <= 0):
            raise ModelError("a device law must sweep upwards through its operating point")
        self.low, self.high = change[0], change[-1]
        self.curve = PchipInterpolator(change, current)
        self.rest = float(self.curve(0.0))
        self.slope = float(self.curve.derivative()(0.0))

    @classmethod
    def square(cls, current, gm, span=0.4, points=161):
        """The square law through current with transconductance gm, off below cut-off."""
        change = np.linspace(-span, span, points)
        overdrive = 2 * current / gm
        return cls(change, current * np.maximum(1 + change / overdrive, 0) ** 2)

    def __call__(self, change):
        return self.curve(np.clip(change, self.low, self.high)) - self.rest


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
    gm_load: float           # PMOS load, from VBP
    g_vbp: float             # VBP diode and what else loads VBP
    gm_tail: float           # tail, from VBT
    g_vbt: float             # VBT diode and what else loads VBT
    r_zero: float            # nulling resistor Rz
    capacitance: np.ndarray  # nodal capacitance matrix over NODES, wiring included
    r_load: float            # series resistor of the load
    c_load: float            # load capacitor
    r_source: float = 1e3    # REFIN source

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
            g_out1=g_out1, g_out=g_out, gm_load=0.0, g_vbp=1e-3, gm_tail=0.0, g_vbt=1e-3,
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
def core_from_runs(operating_point, admittance, frequency, load_admittance, laws):
    """The core from its operating point, nodal admittance matrix and device sweeps.

    admittance[i, j] is the current driven into node i per volt at node j, at
    the frequency given. Real parts are conductances and transconductances,
    imaginary parts over omega are capacitances. laws holds the pair, mirror,
    mirror_out and stage2 sweeps as Law objects.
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
    for name, measured in (("stage2", conductance[OUT, OUT1]), ("mirror_out", conductance[OUT1, D1])):
        if abs(laws[name].slope / measured - 1) > 0.05:
            raise ModelError(f"the {name} sweep's slope {laws[name].slope:g} S differs from its gm {measured:g} S")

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
        gm_load=gm_load,
        g_vbp=conductance[VBP, VBP],
        gm_tail=gm_tail,
        g_vbt=conductance[VBT, VBT],
        r_zero=1 / g_zero,
        capacitance=capacitance,
        r_load=operating_point["r_load"],
        c_load=c_load,
    )


# NODAL EQUATIONS
def node_currents(core, v, v_source, v_inn=None):
    """Currents into each node from the devices, for node voltage changes v.

    The pair's law is taken against its source with the well on VDD, so a gate
    change counts as gm_pair / slope of a source change. INN is REFOUT unless
    v_inn breaks the loop there.
    """
    v_inn = v[OUT] if v_inn is None else v_inn
    well = core.pair.slope / core.gm_pair
    i_p = core.pair(v[TAIL] - v[INP] / well)
    i_n = core.pair(v[TAIL] - v_inn / well)
    i_rz = (v[OUT1] - v[CZ]) / core.r_zero
    i_load = (v[OUT] - v[LOAD]) / core.r_load
    return np.array([
        -core.gm_tail * v[VBT] - i_p - i_n,
        i_n - core.mirror(v[D1]),
        i_p - core.mirror_out(v[D1]) - core.g_out1 * v[OUT1] - i_rz,
        i_rz,
        -core.gm_load * v[VBP] - core.stage2(v[OUT1]) - core.g_out * v[OUT] - i_load,
        (v_source - v[INP]) / core.r_source,
        -core.g_vbp * v[VBP],
        -core.g_vbt * v[VBT],
        i_load,
    ])


def capacitance_matrix(core):
    capacitance = np.zeros((LOAD + 1, LOAD + 1))
    capacitance[:LOAD, :LOAD] = core.capacitance
    capacitance[LOAD, LOAD] = core.c_load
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
    inverse = np.linalg.inv(capacitance_matrix(core))
    start = np.zeros(LOAD + 1) if start is None else np.asarray(start, dtype=float)
    base = start[INP]

    def source(t):
        return base + step * min(max(t / edge, 0.0), 1.0)

    def slope(t, v):
        return inverse @ node_currents(core, v, source(t))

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


def thermal_density(gm, temperature_c, gamma=2 / 3):
    """Input-referred thermal density of one device, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * gamma / gm)


# WAKE
def wake_time(core, level, settle_linear, bias_charge, kick=4, clock_period=100e-9,
              synchroniser=2, count_kick=4, count_wait=6):
    """PD falling to READY high with the output settled, in s.

    The bias gates start from VSS and are charged by the kicked current
    (bias_charge in C), then REFOUT slews from VSS to the level and settles.
    READY rises on the clock count after the synchroniser, whatever the analog
    path does, so the later of the two is the wake time.
    """
    bias = bias_charge / (kick * core.i_tail)
    analog = bias + level / slew_rates(core)["rise"] + settle_linear
    ready = (synchroniser + count_kick + count_wait) * clock_period
    return {"analog": analog, "ready": ready, "wake": max(analog, ready)}
