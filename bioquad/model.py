"""The nonideal biquad after T. L. Deliyannis, Y. Sun, J. K. Fidler, Continuous-Time Active Filter Design, chapter 8, section 8.5.

Each transconductor is g_m(s) = Gm*exp(-s*tau), the phase-shift form of the macro-model (equation 8.80 with
phi = w*tau), which equals the single-pole form 8.79 to first order (8.81). Every admittance is per half
circuit: a current into the p side (and its negative into the n side) over half the differential voltage.
"""

import dataclasses
import math

import numpy as np
from scipy import integrate, interpolate, optimize


class ModelError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise ModelError(f"{name} must be positive, got {number:g}")
    return number


# DESIGN FORMULAS

@dataclasses.dataclass(frozen=True)
class Design:
    g2: float             # S, floating conductance between X and Y
    gm: float             # S, gm transconductor


def design(f0_hz, q, capacitance):
    """g2 = w0*C/(2Q) and gm = 2Q*w0*C for C1 = C3 = C."""
    w0 = 2 * math.pi * _positive("f0_hz", f0_hz)
    q = _positive("q", q)
    capacitance = _positive("capacitance", capacitance)
    return Design(g2=w0 * capacitance / (2 * q), gm=2 * q * w0 * capacitance)


# MACRO-MODEL

@dataclasses.dataclass(frozen=True)
class Transconductor:
    gm: float             # S at DC
    tau: float = 0.0      # s, excess-phase delay

    def at(self, s):
        return self.gm * np.exp(-s * self.tau)


@dataclasses.dataclass(frozen=True)
class Node:
    conductance: float = 0.0
    capacitance: float = 0.0

    def at(self, s):
        return self.conductance + s * self.capacitance


@dataclasses.dataclass(frozen=True)
class Load:
    """The ADC in track: the sampling switch's R in series with the capacitor, and across the capacitor the off hold switch's G."""

    resistance: float = 0.0
    capacitance: float = 0.0
    conductance: float = 0.0

    def at(self, s):
        shunt = self.conductance + np.asarray(s, dtype=complex) * self.capacitance
        return shunt / (1 + self.resistance * shunt)


@dataclasses.dataclass(frozen=True)
class Figures:
    f0_hz: float
    q: float
    f3db_hz: float
    dc_gain_db: float
    peak_db: float


@dataclasses.dataclass(frozen=True)
class Biquad:
    """The gm-C lowpass: input cell into X, feedback cell from Y into X, g2 cells between X and Y.

    x and y hold what sits on each node apart from the g2 cells and the ADC: the capacitor, every cell's
    output conductance and capacitance, the gates that the node drives and the wiring.
    """

    input_cell: Transconductor
    feedback_cell: Transconductor
    g2_cell: Transconductor
    x: Node
    y: Node
    input: Node = Node()                  # the input cell's Gi and Ci
    source_ohm: float = 0.0               # per side; 0 drives the input node directly
    adc: Load = Load()
    offset_x: float = 0.0                 # A, DC short-circuit current out of X
    offset_y: float = 0.0                 # A, out of Y

    @classmethod
    def ideal(cls, g2, gm, capacitance):
        return cls(Transconductor(gm), Transconductor(gm), Transconductor(g2), Node(0, capacitance), Node(0, capacitance))

    # NODE ADMITTANCES

    def node_x(self, s):
        return self.x.at(s)

    def node_y(self, s):
        return self.y.at(s) + self.adc.at(s)

    def denominator(self, s):
        """Y_X*Y_Y + g2(s)*(Y_X + Y_Y + gm(s)), the denominator of 8.82 with Y1 = Y_X, Y2 = g2(s) and Y3 = Y_Y."""
        g2 = self.g2_cell.at(s)
        return self.node_x(s) * self.node_y(s) + g2 * (self.node_x(s) + self.node_y(s) + self.feedback_cell.at(s))

    def input_divider(self, s):
        if self.source_ohm == 0:
            return np.ones_like(np.asarray(s, dtype=complex))
        return 1.0 / (1.0 + self.source_ohm * self.input.at(s))

    # TRANSFER FUNCTIONS

    def transfer(self, frequency):
        """Differential output over the differential source voltage."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.input_divider(s) * self.input_cell.at(s) * self.g2_cell.at(s) / self.denominator(s)

    def transimpedance(self, frequency):
        """Differential output voltage per half-circuit current injected at X and at Y (p side in, n side out)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        g2, denominator = self.g2_cell.at(s), self.denominator(s)
        return 2 * g2 / denominator, 2 * (self.node_x(s) + g2) / denominator

    def dc_gain(self):
        return float(np.real(self.transfer(0.0)))

    # FIGURES

    def figures(self, start_hz=1e4, stop_hz=1e8, points=4001):
        grid = np.geomspace(start_hz, stop_hz, points)
        response = self.transfer(grid)
        dc = self.dc_gain()
        if dc <= 0:
            raise ModelError(f"DC gain {dc:g} is not positive")
        gain_db = 20 * np.log10(np.abs(response))
        dc_db = 20 * math.log10(dc)

        phase = np.unwrap(np.angle(response))
        past = np.nonzero(phase <= -np.pi / 2)[0]
        if past.size == 0 or past[0] == 0:
            raise ModelError("the phase does not pass -90 degrees inside the grid")
        i = past[0]
        offset = phase[i] - np.angle(response[i])

        def phase_error(f):
            return np.angle(self.transfer(f)) + offset + np.pi / 2

        f0 = optimize.brentq(phase_error, grid[i - 1], grid[i], xtol=1e-6)
        q = abs(self.transfer(f0)) / dc

        below = np.nonzero(gain_db <= dc_db - 3.0)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("the gain does not fall 3 dB inside the grid")
        j = below[0]
        f3db = optimize.brentq(lambda f: 20 * math.log10(abs(self.transfer(f))) - dc_db + 3.0, grid[j - 1], grid[j], xtol=1e-6)
        peak = max(float(np.max(gain_db[grid < f3db])) - dc_db, 0.0)
        return Figures(float(f0), float(q), float(f3db), dc_db, peak)

    def output_offset(self):
        """Differential output offset from the DC short-circuit currents of X and Y."""
        to_x, to_y = self.transimpedance(0.0)
        return float(np.real(to_x * self.offset_x + to_y * self.offset_y))

    def output_noise(self, frequency, density_x, density_y, density_xy):
        """Integrated differential output noise in Vrms, an estimate from .noise of the held nodes.

        density_x and density_y are the power densities (A^2/Hz) of the half-circuit short-circuit
        currents at X and Y, and density_xy the real part of their cross density.
        """
        frequency = np.asarray(frequency, dtype=float)
        densities = [np.asarray(value, dtype=float) for value in (density_x, density_y, density_xy)]
        if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise ModelError("the noise frequencies must be an increasing list of two or more")
        for density in densities:
            if density.shape != frequency.shape or not np.all(np.isfinite(density)):
                raise ModelError("a noise density is missing points or holds nan")
        to_x, to_y = self.transimpedance(frequency)
        output = (np.abs(to_x) ** 2 * densities[0] + np.abs(to_y) ** 2 * densities[1]
                  + 2 * np.real(to_x * np.conj(to_y)) * densities[2])
        return float(math.sqrt(integrate.trapezoid(output, frequency)))


# FITS TO Y-PARAMETERS

def _band(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or values.shape != frequency.shape:
        raise ModelError("a fit needs two or more frequencies, each with one value")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError("a fit input holds nan or inf")
    if np.any(frequency <= 0):
        raise ModelError("fit frequencies must be positive")
    return 2 * np.pi * frequency, values


def fit_transconductor(frequency, transfer):
    """Gm and tau of Gm*exp(-j*w*tau) by least squares on the complex transfer."""
    omega, values = _band(frequency, transfer)
    phase = np.unwrap(np.angle(values))
    start = [float(np.mean(np.abs(values))), float(-np.polyfit(omega, phase, 1)[0])]
    scale = start[0]

    def residual(parameters):
        error = (parameters[0] * np.exp(-1j * omega * parameters[1]) - values) / scale
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, start, x_scale=[scale, 1e-9])
    if not found.success:
        raise ModelError(f"transconductor fit failed: {found.message}")
    return Transconductor(float(found.x[0]), float(found.x[1]))


def fit_node(frequency, admittance):
    """G and C of G + j*w*C: G as the mean real part, C by least squares on the imaginary part."""
    omega, values = _band(frequency, admittance)
    capacitance = float(np.dot(omega, values.imag) / np.dot(omega, omega))
    return Node(float(np.mean(values.real)), capacitance)


def fit_load(frequency, admittance):
    """R, C and G of the ADC by least squares on its admittance (G + j*w*C)/(1 + R*(G + j*w*C)).

    G is the off hold switch across the capacitor. A series RC alone would take its 1 Gohm, which near
    1 MHz is as large in Re Y as the 300 ohm switch, for about twice the switch's R.
    """
    omega, values = _band(frequency, admittance)
    if np.any(values.imag <= 0):
        raise ModelError("the ADC admittance is not capacitive at every frequency")

    # Start from w*R*C << 1, where Im Y = w*C and Re Y = G + w^2*C^2*R is a line in w^2
    capacitance = float(np.dot(omega, values.imag) / np.dot(omega, omega))
    if not np.any(values.real):
        return Load(0.0, capacitance, 0.0)
    squared = (omega / omega[-1]) ** 2
    conductance, slope = np.linalg.lstsq(np.stack([np.ones_like(squared), squared], axis=1), values.real, rcond=None)[0]

    # Re Y is about a thousandth of Im Y, so each part is weighed by its own size, and the parameters are
    # solved in units of what Re Y would give alone, since the solver's step tolerance is not per parameter.
    real, imaginary = (float(np.sqrt(np.mean(part ** 2))) for part in (values.real, values.imag))
    unit = np.array([real / (omega[-1] * capacitance) ** 2, capacitance, real])
    start = np.array([slope / (omega[-1] * capacitance) ** 2, capacitance, conductance]) / unit

    def residual(parameters):
        error = Load(*(parameters * unit)).at(1j * omega) - values
        return np.concatenate([error.real / real, error.imag / imaginary])

    found = optimize.least_squares(residual, start)
    if not found.success:
        raise ModelError(f"ADC fit failed: {found.message}")
    return Load(*(float(value) for value in found.x * unit))


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Half-circuit y-parameters of the whole circuit at the held nodes, and what the block runs measured beside them.

    matrix[k] is the 3 by 3 matrix at frequency[k], rows and columns in the order input, X, Y.
    """

    frequency: np.ndarray
    matrix: np.ndarray
    adc: np.ndarray                        # ADC admittance at each frequency
    offset_x: float = 0.0
    offset_y: float = 0.0

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        matrix = np.asarray(self.matrix, dtype=complex)
        adc = np.asarray(self.adc, dtype=complex)
        if frequency.ndim != 1 or matrix.shape != (frequency.size, 3, 3) or adc.shape != frequency.shape:
            raise ModelError(f"block data do not agree in shape: {frequency.shape}, {matrix.shape}, {adc.shape}")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(matrix)) and np.all(np.isfinite(adc))):
            raise ModelError("block data hold nan or inf")
        for name in ("offset_x", "offset_y"):
            _finite(name, getattr(self, name))


INPUT, X, Y = 0, 1, 2


def fit(blocks, source_ohm):
    """The macro-model from the held-node y-parameters, in the order that each step needs the last.

    Only the g2 cells couple X into Y, so g2 comes from Y_YX. The feedback cell is Y_XY less the g2
    part, and each node's own G and C is its admittance less g2 (and at Y, less the ADC).

    Each tau is the cell's net phase over the fit band, so it also holds the capacitance that feeds
    forward past the cell (gate to drain, and for the g2 cells the gate capacitance between X and Y),
    which no node bench can tell from a delay. A negative tau is a net phase lead.
    """
    frequency, matrix = blocks.frequency, np.asarray(blocks.matrix, dtype=complex)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)

    g2_cell = fit_transconductor(frequency, -matrix[:, Y, X])
    g2 = g2_cell.at(s)
    feedback_cell = fit_transconductor(frequency, matrix[:, X, Y] + g2)
    input_cell = fit_transconductor(frequency, -matrix[:, X, INPUT])
    adc = fit_load(frequency, blocks.adc)
    x = fit_node(frequency, matrix[:, X, X] - g2)
    y = fit_node(frequency, matrix[:, Y, Y] - g2 - adc.at(s))
    gate = fit_node(frequency, matrix[:, INPUT, INPUT])
    return Biquad(input_cell, feedback_cell, g2_cell, x, y, gate, source_ohm, adc, blocks.offset_x, blocks.offset_y)


def predicted_matrix(biquad, frequency):
    """The y-parameters that the fitted cells give, to hold against the measured ones."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g2 = biquad.g2_cell.at(s)
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    matrix[:, INPUT, INPUT] = biquad.input.at(s)
    matrix[:, X, INPUT] = -biquad.input_cell.at(s)
    matrix[:, X, X] = biquad.node_x(s) + g2
    matrix[:, X, Y] = biquad.feedback_cell.at(s) - g2
    matrix[:, Y, X] = -g2
    matrix[:, Y, Y] = biquad.node_y(s) + g2
    return matrix


# LARGE SIGNAL

def fit_curve(voltage, current):
    """A cell's static curve, current against half-circuit voltage, as a cubic spline through a DC sweep.

    Polynomials do not hold the doublet's curve over the swept range: up to degree 11 the slope at zero
    still moved by 8%, so the spline, whose slope at zero matches the AC fit, is used.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 5:
        raise ModelError("a curve needs five or more points, each with one current")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ModelError("a curve holds nan or inf")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("a curve's voltages must rise from point to point")
    return interpolate.CubicSpline(voltage, current, extrapolate=False)


@dataclasses.dataclass(frozen=True)
class LargeSignal:
    """The node equations with each cell's static curve, and the linear node capacitances.

    Each curve gives the current that the element draws out of the node it names (half circuit):
    the input cell pushes input(v_in) into X, the feedback cell draws feedback(v_y) out of X, the
    g2 cells draw g2(v_x - v_y) out of X into Y, and node_x, node_y are each node's own static load.
    Delays are left out, since at f_c/10 they move the phase by a few milliradians in either range.
    """

    input: interpolate.CubicSpline
    feedback: interpolate.CubicSpline
    g2: interpolate.CubicSpline
    node_x: interpolate.CubicSpline
    node_y: interpolate.CubicSpline
    capacitance_x: float
    capacitance_y: float
    span: float                            # half-circuit volts either side of zero that the curves cover

    def derivative(self, v_in, state):
        v_x, v_y = state
        into_x = self.input(v_in) - self.feedback(v_y) - self.g2(v_x - v_y) - self.node_x(v_x)
        into_y = self.g2(v_x - v_y) - self.node_y(v_y)
        return [into_x / self.capacitance_x, into_y / self.capacitance_y]

    def response(self, peak_pp, frequency_hz, stop_s, samples):
        """Differential output for a differential sine of peak_pp volts peak to peak, from zero, on a uniform grid."""
        amplitude = peak_pp / 4
        omega = 2 * math.pi * frequency_hz
        time = np.linspace(0.0, stop_s, samples)
        solved = integrate.solve_ivp(lambda t, state: self.derivative(amplitude * math.sin(omega * t), state), (0.0, stop_s),
                                     [0.0, 0.0], method="DOP853", t_eval=time, rtol=1e-10, atol=1e-13)
        if not solved.success:
            raise ModelError(f"the node equations did not solve: {solved.message}")
        if not np.all(np.isfinite(solved.y)):
            raise ModelError("a node left the swept range of the curves")
        reach = float(np.max(np.abs(solved.y)))
        if reach > self.span:
            raise ModelError(f"a node swings to {reach:.3f} V, outside the {self.span:.3f} V that the curves cover")
        return time, 2 * solved.y[1]
