"""Modulator model of errors and noise: the continuous-time loop at a fine time step.

Summing node and integrator, voltages in volts, the OTA's finite gain A about vcm:

    i    = (vin - vsum) / Rs + i_dac                current into the summing node
    vint = vsum - Rz i - vcap,   dvcap/dt = i / Cint
    vint - vcm = -A (vsum - vcm)

Tuning path and ring, theta in ring transitions (30 a period):

    dy/dt     = (vint - y) / tau(rate)              the V-to-I's lag, tau from its step response
    dtheta/dt = P(y) / Ts + jitter                  P, the tuning polynomial, in codes a sample

Quantizer and DAC. Transition j of the ring flips stage j mod 15 once theta passes its boundary. Bit k of sample n is
1 when stage k's state differs between the clock edges n - 1 and n, and the code is the sum of the bits. From delay
d Ts after its edge, element k carries g_k (vrefp b_k - vsum) into the summing node and the fixed element
g_f (vrefp - vsum). Each sample adds the edge charge that a plain change of bits at d Ts does not give:

    q[n] = q_0 + q_r (c[n] - d[n]) + q_f (c[n-1] - d[n]) + q_g d[n]

with d[n] the stages that flipped in samples n and n - 1 (double flips).
"""

import math
from dataclasses import dataclass, field, fields

import numpy as np

STAGES = 15
TRANSITIONS = 2 * STAGES
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    # integrator
    source_ohm: float
    zero_ohm: float
    cint_f: float
    ota_gain: float
    vcm: float
    vrefp: float
    # dac. The fixed element and the charges are those of the edge deck's fit, which takes the element's conductance
    # from its settled current, so at a slow corner the fixed element can come out negative.
    element_siemens: tuple
    fixed_siemens: float
    delay_ts: float
    charge_offset_c: float = 0.0
    charge_rise_c: float = 0.0
    charge_fall_c: float = 0.0
    charge_glitch_c: float = 0.0
    # tuning: (vtune, codes a sample) points of the sweep, and (codes a sample, lag in s) of the step response
    tuning_points: tuple = ()
    lag_points: tuple = ()
    # ring: stage delays over their mean, and timing noise
    stage_delays: tuple = (1.0,) * STAGES
    ring_jitter_s: float = 0.0
    clock_jitter_s: float = 0.0
    # input-referred thermal noise: (frequency, V/sqrt(Hz)) points
    noise_points: tuple = ()
    ts: float = 2e-9
    steps: int = 40
    degree: int = 3
    polynomial: tuple = field(init=False, default=())

    def __post_init__(self):
        for item in fields(self):
            if item.name == "polynomial":
                continue
            value = getattr(self, item.name)
            values = np.ravel(np.asarray(value, dtype=float)) if isinstance(value, tuple) else [value]
            if not np.all(np.isfinite(values)):
                raise ModelError(f"block parameter {item.name} is missing or not a number")
        positive = ("source_ohm", "zero_ohm", "cint_f", "ota_gain", "vrefp", "ts")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"block parameter {name} must be positive, not {getattr(self, name)}")
        if len(self.element_siemens) != STAGES or min(self.element_siemens) <= 0:
            raise ModelError(f"the dac needs {STAGES} positive element conductances")
        if len(self.stage_delays) != STAGES or min(self.stage_delays) <= 0:
            raise ModelError(f"the ring needs {STAGES} positive stage delays")
        if not 0 <= self.delay_ts < 1:
            raise ModelError(f"the dac delay of {self.delay_ts} Ts must lie within one sample")
        if self.steps < 8 or self.ring_jitter_s < 0 or self.clock_jitter_s < 0:
            raise ModelError("steps, or a jitter, out of range")
        points = sorted(self.tuning_points)
        if len(points) < self.degree + 2:
            raise ModelError(f"the tuning polynomial needs at least {self.degree + 2} points of the sweep")
        vtunes, rates = np.array(points, dtype=float).T
        if np.any(np.diff(vtunes) <= 0) or np.any(np.diff(rates) <= 0):
            raise ModelError("the tuning sweep's codes must rise with vtune")
        object.__setattr__(self, "polynomial", tuple(np.polyfit(vtunes, rates, self.degree)))
        for code, lag in self.lag_points:
            if lag < 0:
                raise ModelError("a lag of the tuning path is negative")
        for frequency, density in self.noise_points:
            if frequency <= 0 or density < 0:
                raise ModelError("a noise point needs a positive frequency and a density of zero or more")


def rate(parameters, vtune):
    """Codes a sample at vtune: the polynomial within the sweep, its end slopes outside it (never falling), never
    below zero."""
    vtunes = [v for v, _ in sorted(parameters.tuning_points)]
    low, high = vtunes[0], vtunes[-1]
    polynomial = np.poly1d(parameters.polynomial)
    slope = polynomial.deriv()
    vtune = np.asarray(vtune, dtype=float)
    inside = polynomial(np.clip(vtune, low, high))
    below = polynomial(low) + max(slope(low), 0.0) * (vtune - low)
    above = polynomial(high) + max(slope(high), 0.0) * (vtune - high)
    return np.maximum(np.where(vtune < low, below, np.where(vtune > high, above, inside)), 0.0)


def vtune_at(parameters, code):
    """vtune that gives code, by bisection on the tuning curve within the sweep."""
    vtunes = [v for v, _ in sorted(parameters.tuning_points)]
    low, high = vtunes[0], vtunes[-1]
    if not rate(parameters, low) < code < rate(parameters, high):
        raise ModelError(f"the tuning curve does not reach code {code} within the sweep")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if rate(parameters, middle) < code else (low, middle)
    return (low + high) / 2


def fit_residual(parameters):
    """rms of the tuning polynomial's misfit at the sweep's points, in codes."""
    vtunes, rates = np.array(sorted(parameters.tuning_points), dtype=float).T
    return float(np.sqrt(np.mean((np.poly1d(parameters.polynomial)(vtunes) - rates) ** 2)))


def gain_per_volt(parameters, vtune):
    """g, codes a sample per volt, at vtune."""
    return float(np.poly1d(parameters.polynomial).deriv()(vtune))


def lag_at(parameters, code):
    if not parameters.lag_points:
        return 0.0
    codes, lags = zip(*sorted(parameters.lag_points))
    return float(np.interp(code, codes, lags))


def boundaries(parameters):
    """Phase at which each of the 30 transitions of a period has passed, in transitions."""
    delays = np.tile(np.asarray(parameters.stage_delays, dtype=float), 2)
    return np.cumsum(delays) * TRANSITIONS / delays.sum()


def transitions(theta, bounds):
    """Transitions that have passed at phase theta."""
    period = math.floor(theta / TRANSITIONS)
    within = theta - period * TRANSITIONS
    return period * TRANSITIONS + int(np.searchsorted(bounds, within, side="right"))


def stage_states(count):
    """State of each stage after count transitions, which flip stages 0, 1, ... 14, 0, ... in turn."""
    flips = (count - np.arange(STAGES) + STAGES - 1) // STAGES
    return flips % 2


def shaped_noise(parameters, length, generator):
    """Input noise at the fine step with the density of the noise points, seeded. Below and above the points the
    density holds its end values."""
    if not parameters.noise_points:
        return np.zeros(length)
    dt = parameters.ts / parameters.steps
    size = 1 << int(math.ceil(math.log2(length)))
    frequencies = np.fft.rfftfreq(size, dt)
    points = sorted(parameters.noise_points)
    log_f = np.log([f for f, _ in points])
    densities = np.array([d for _, d in points])
    wanted = np.interp(np.log(np.maximum(frequencies, points[0][0])), log_f, densities)
    # white noise of unit density, then shaped
    white = generator.standard_normal(size) / math.sqrt(2 * dt)
    spectrum = np.fft.rfft(white) * wanted
    spectrum[0] = 0
    return np.fft.irfft(spectrum, size)[:length]


@dataclass
class Record:
    codes: np.ndarray
    counts: np.ndarray
    bits: np.ndarray
    vint: np.ndarray
    rates: np.ndarray


def simulate(parameters, source, samples, seed=1, settle_code=7.5):
    """Run the loop for samples clock periods. source(t) gives vin at an array of times. The loop starts at rest with
    the ring turning at settle_code."""
    p = parameters
    steps, ts = p.steps, p.ts
    dt = ts / steps
    generator = np.random.default_rng(seed)
    times = np.arange(samples * steps) * dt
    vin = np.asarray(source(times), dtype=float) + shaped_noise(p, samples * steps, generator)
    if vin.shape != times.shape or not np.all(np.isfinite(vin)):
        raise ModelError("the input source gave no finite value at some step")

    switch = int(round(p.delay_ts * steps))
    charge_steps = max(1, steps // 10)
    elements = np.asarray(p.element_siemens, dtype=float)
    total_g = 1 / p.source_ohm + elements.sum() + p.fixed_siemens
    bounds = boundaries(p)
    polynomial = np.poly1d(p.polynomial)
    slope = polynomial.deriv()
    vtunes = [v for v, _ in sorted(p.tuning_points)]
    low, high = vtunes[0], vtunes[-1]
    rate_low, rate_high = polynomial(low), polynomial(high)
    slope_low, slope_high = max(slope(low), 0.0), max(slope(high), 0.0)
    lag_codes, lag_values = (zip(*sorted(p.lag_points)) if p.lag_points else ((0.0,), (0.0,)))
    lag_codes, lag_values = np.array(lag_codes), np.array(lag_values)
    clock_noise = generator.standard_normal(samples + 1) * p.clock_jitter_s
    ring_noise = generator.standard_normal(samples * steps)

    y = vtune_at(p, settle_code)
    vint = y
    vcap = p.vcm - vint
    theta = 0.5
    count = transitions(theta, bounds)
    states = stage_states(count)
    bits_now = np.zeros(STAGES, dtype=int)
    bits_before = np.zeros(STAGES, dtype=int)
    code_before = 0
    active_now = active_before = 0.0
    charge = 0.0
    codes = np.empty(samples, dtype=int)
    counts = np.empty(samples, dtype=int)
    all_bits = np.empty((samples, STAGES), dtype=np.int8)
    vints = np.empty(samples)
    rates = np.empty(samples)
    ring_scale = p.ring_jitter_s / ts

    for n in range(samples):
        for step in range(steps):
            index = n * steps + step
            active = active_before if step < switch else active_now
            extra = charge / (charge_steps * dt) if switch <= step < switch + charge_steps else 0.0
            inflow = vin[index] / p.source_ohm + p.vrefp * (active + p.fixed_siemens) + extra
            vsum = (p.vcm * (1 + p.ota_gain) + p.zero_ohm * inflow + vcap) / (1 + p.ota_gain + p.zero_ohm * total_g)
            current = inflow - total_g * vsum
            vint = p.vcm - p.ota_gain * (vsum - p.vcm)
            vcap += current * dt / p.cint_f

            if y < low:
                r = rate_low + slope_low * (y - low)
            elif y > high:
                r = rate_high + slope_high * (y - high)
            else:
                r = polynomial(y)
            r = max(r, 0.0)
            tau = float(np.interp(r, lag_codes, lag_values))
            y += (vint - y) * (1 - math.exp(-dt / tau)) if tau > 0 else vint - y

            # each transition's timing noise adds up along the ring as a random walk of phase
            advance = r * dt / ts
            if ring_scale > 0 and advance > 0:
                advance += ring_noise[index] * math.sqrt(advance) * advance * steps * ring_scale
            theta += advance

        # clock edge, moved by its jitter
        sampled = theta + r * clock_noise[n + 1] / ts
        count_new = transitions(sampled, bounds)
        counts[n], count = count_new - count, count_new
        states_new = stage_states(count_new)
        bits = (states_new ^ states).astype(int)
        states = states_new
        code = int(bits.sum())
        double = int((bits & bits_now).sum())
        charge = (p.charge_offset_c + p.charge_rise_c * (code - double) + p.charge_fall_c * (code_before - double)
                  + p.charge_glitch_c * double)
        # a late edge holds the old bits that much longer
        charge -= p.vrefp * float(elements @ (bits - bits_now)) * clock_noise[n + 1]
        bits_before, bits_now = bits_now, bits
        active_before, active_now = active_now, float(elements @ bits)
        code_before = code
        codes[n], all_bits[n], vints[n], rates[n] = code, bits, vint, r
    return Record(codes, counts, all_bits, vints, rates)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def linear_loop(parameters, code=7.5):
    """Sampled loop linearised at code: the state matrix from one sample's code to the next, with the integrator,
    the tuning lag, the phase integration and the dac's delay. Returns (matrix, a, b, g)."""
    p = parameters
    vtune = vtune_at(p, code)
    g = gain_per_volt(p, vtune)
    # the mean dac current a code, with the edge charges of an element that rises and one that falls
    step_current = float(np.mean(p.element_siemens)) * p.vrefp + (p.charge_rise_c + p.charge_fall_c) / p.ts
    if not step_current > 0:
        raise ModelError("the dac's current does not rise with the code")
    tau = max(lag_at(p, code), 1e-3 * p.ts)
    # states vcap, y, theta; input the dac code in LSB
    a_matrix = np.array([[0, 0, 0], [-1 / tau, -1 / tau, 0], [0, g / p.ts, 0]])
    b_vector = np.array([step_current / p.cint_f, -p.zero_ohm * step_current / tau, 0])

    def propagate(duration):
        augmented = np.zeros((4, 4))
        augmented[:3, :3], augmented[:3, 3] = a_matrix * duration, b_vector * duration
        found = expm(augmented)
        return found[:3, :3], found[:3, 3]

    first, first_input = propagate(p.delay_ts * p.ts)
    second, second_input = propagate((1 - p.delay_ts) * p.ts)
    transition = second @ first
    held = second @ first_input
    new = second_input
    # state w = (vcap, y, code[n-1], code[n]); theta restarts each sample, so its row gives the next count
    matrix = np.zeros((4, 4))
    matrix[:2, :2] = transition[:2, :2]
    matrix[:2, 2], matrix[:2, 3] = held[:2], new[:2]
    matrix[2, 3] = 1
    matrix[3, :2], matrix[3, 2], matrix[3, 3] = transition[2, :2], held[2], new[2]
    a = g * step_current * p.ts / p.cint_f
    b = g * step_current * p.zero_ohm
    return matrix, a, b, g


def noise_transfer(parameters, code=7.5, points=2048):
    """Largest pole radius and peak of the NTF, (1 - 1/z) over one plus the loop gain, on the unit circle."""
    matrix, a, b, g = linear_loop(parameters, code)
    radius = float(np.max(np.abs(np.linalg.eigvals(matrix))))
    selector = np.array([0, 0, 0, 1.0])
    entry = np.array([0, 0, 0, 1.0])
    peak = 0.0
    for angle in np.linspace(1e-3, np.pi, points):
        z = np.exp(1j * angle)
        response = selector @ np.linalg.solve(z * np.eye(4) - matrix, entry) * z
        peak = max(peak, abs((1 - 1 / z) * response))
    return {"pole_radius": radius, "peak_ntf": peak, "a": a, "b": b, "g": g}


def sine_source(parameters, amplitude_v, frequency_hz, centre_v=0.6):
    return lambda t: centre_v + amplitude_v * np.sin(2 * np.pi * frequency_hz * t)


def mean_code(parameters, vin, samples=2000, settling=100, seed=1):
    """Mean code at a DC input, with noise and jitter as the parameters give them."""
    record = simulate(parameters, lambda t: np.full_like(t, vin), samples + settling, seed=seed)
    return float(np.mean(record.codes[settling:]))


def spectrum_figures(codes, cycles, band_bins, lobe=3):
    """SNDR and SFDR of a coherent record under a Blackman-Harris window, over bins lobe + 1 to band_bins."""
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or len(x) < 256 or not np.all(np.isfinite(x)):
        raise ModelError("a spectrum needs at least 256 finite codes")
    if not (lobe < cycles and 2 * cycles + lobe <= band_bins < len(x) // 2):
        raise ModelError("the band must hold the tone and its second harmonic clear of dc")
    n = np.arange(len(x))
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / len(x)) + 0.14128 * np.cos(4 * np.pi * n / len(x))
              - 0.01168 * np.cos(6 * np.pi * n / len(x)))
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    near = set(range(cycles - lobe, cycles + lobe + 1))
    signal = power[sorted(near)].sum()
    band = [k for k in range(lobe + 1, band_bins + 1) if k not in near]
    error = power[band].sum()
    harmonics = []
    for order in range(2, band_bins // cycles + 1):
        centre = order * cycles
        harmonics.append(power[max(lobe + 1, centre - lobe):centre + lobe + 1].sum())
    lobes = [power[k - lobe:k + lobe + 1].sum() for k in range(2 * lobe + 1, band_bins + 1)
             if abs(k - cycles) > 2 * lobe]
    largest = max(lobes)
    if signal <= 0 or error <= 0:
        raise ModelError("the record holds no signal or no error in the band")
    return {"sndr_db": 10 * math.log10(signal / error), "sfdr_dbc": 10 * math.log10(signal / largest),
            "hd2_dbc": 10 * math.log10(max(harmonics[0], 1e-30) / signal) if harmonics else float("nan"),
            "hd3_dbc": 10 * math.log10(max(harmonics[1], 1e-30) / signal) if len(harmonics) > 1 else float("nan")}


def textbook_sqnr_db(amplitude_lsb, oversampling, order=2):
    """Quantization SNR of an ideal modulator of one LSB step, NTF (1 - 1/z)^order."""
    noise = (1 / 12) * math.pi ** (2 * order) / ((2 * order + 1) * oversampling ** (2 * order + 1))
    return 10 * math.log10(amplitude_lsb ** 2 / 2 / noise)
