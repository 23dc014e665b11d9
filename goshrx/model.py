# ==========================================================================
# model.py   main and high-pass path gains against both codes
# ==========================================================================
"""Small-signal model of the cancellation at OUT.

The output current is i_out = v_x (H - g_sub).  H, the high-pass path from
X through H1, the N1 network and H2, is solved as a six-node admittance
matrix (g1, s1, n1, nz, g2, s2) with OUT at AC ground, as the two paths
share its load.  With rejection on the gain into the mixer is therefore
G_off(f) (1 - H/g_sub), where G_off is the gain with rejection off.
"""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
BITS = 5
CODES = 2 ** BITS
LOSS_LIMIT_DB = 3.0
BAND_SPLIT_HZ = 0.9e9
NOISE_GAMMA = 1.0


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------

@dataclass
class Array:
    unit: float          # unit capacitance (F)
    r_on: float          # switch on-resistance of one unit (ohm)
    c_off: float         # open switch capacitance of one unit (F)
    fixed: float         # fixed capacitance beside the array (F)

    def admittance(self, code, s):
        code = np.asarray(code)
        units_on = sum(((code >> bit) & 1) * 2 ** bit for bit in range(BITS))
        units_off = (CODES - 1) - units_on
        on = 1 / (self.r_on + 1 / (s * self.unit))
        off = s * self.unit * self.c_off / (self.unit + self.c_off)
        return units_on * on + units_off * off + s * self.fixed

    def capacitance(self, code, offset=0.0):
        """Low-frequency capacitance at a code, with the node's other fixed capacitance."""
        s = 2j * math.pi * 1e6
        return float(np.imag(self.admittance(code, s)) / (2 * math.pi * 1e6)) + offset


@dataclass
class Stage:
    gm: float              # transconductance (S)
    gds: float             # output conductance (S)
    cgs: float             # gate to source (F)
    cgd: float             # gate to drain (F)
    c_drain_source: float  # drain junction to a body tied to the source (F)
    c_coupling: float      # input coupling capacitor (F)
    c_gate: float          # gate to ground (F)
    r_bias: float          # gate bias resistor (ohm)
    g_source: float        # source or sink output conductance at the source node (S)
    c_source: float        # fixed capacitance at the source node beside the array (F)
    noise_source: float    # source or sink current noise (A^2/Hz)


@dataclass
class Network:
    r1: float            # R1 (ohm)
    rz: float            # Rz (ohm)
    cz: float            # Cz (F)
    c_node: float        # N1 to ground: sink drain and wire (F)
    g_sink: float        # N1 sink output conductance (S)
    noise_sink: float    # N1 sink current noise (A^2/Hz)


@dataclass
class MainPath:
    freqs: tuple         # frequencies of the tables below (Hz)
    gain_db: tuple       # gain into mix with rejection off (dB from the available voltage)
    g_sub: tuple         # SUB short-circuit transconductance into OUT (S, complex)
    nf_off_db: float     # noise figure at 0.8 GHz with rejection off
    a_emf: float         # gain from the port EMF to X at 0.8 GHz


@dataclass
class Band:
    h1: Stage
    h2: Stage
    n1: Network
    main: MainPath


@dataclass
class Corner:
    name: str
    temp: float
    c1: Array
    c2: Array
    bands: dict          # hr_band (0 or 1) -> Band


def load(corner):
    """Model of one corner from the fitted parameter table."""
    table = PARAMETERS[corner]
    bands = {}
    for band, values in table["bands"].items():
        main = dict(values["main"])
        main["g_sub"] = tuple(complex(re, im) for re, im in main["g_sub"])
        bands[int(band)] = Band(h1=Stage(**values["h1"]), h2=Stage(**values["h2"]),
                                n1=Network(**values["n1"]), main=MainPath(**main))
    return Corner(name=corner, temp=table["temp"], c1=Array(**table["c1"]), c2=Array(**table["c2"]), bands=bands)


# ---------------------------------------------------------------------------
# high-pass path
# ---------------------------------------------------------------------------

G1, S1, N1, NZ, G2, S2 = range(6)


def _matrix(freq, code1, code2, corner, band):
    """Admittance matrices, one per code pair, shape (..., 6, 6)."""
    p = corner.bands[band]
    h1, h2, n1 = p.h1, p.h2, p.n1
    s = 2j * math.pi * freq
    code1, code2 = np.broadcast_arrays(np.asarray(code1), np.asarray(code2))
    y = np.zeros(code1.shape + (6, 6), dtype=complex)

    def branch(a, b, value):
        y[..., a, a] += value
        if b is not None:
            y[..., b, b] += value
            y[..., a, b] -= value
            y[..., b, a] -= value

    # H1, PMOS: gm1 (v_s1 - v_g1) flows from S1 into N1
    branch(G1, None, s * (h1.c_coupling + h1.c_gate) + 1 / h1.r_bias)
    branch(G1, S1, s * h1.cgs)
    branch(G1, N1, s * h1.cgd)
    branch(S1, N1, h1.gds + s * h1.c_drain_source)
    branch(S1, None, corner.c1.admittance(code1, s) + h1.g_source + s * h1.c_source)
    y[..., S1, S1] += h1.gm
    y[..., S1, G1] -= h1.gm
    y[..., N1, S1] -= h1.gm
    y[..., N1, G1] += h1.gm

    # N1 network
    branch(N1, None, 1 / n1.r1 + s * n1.c_node + n1.g_sink)
    branch(N1, NZ, 1 / n1.rz)
    branch(NZ, None, s * n1.cz)

    # H2, NMOS: gm2 (v_g2 - v_s2) flows from OUT into S2
    branch(N1, G2, s * h2.c_coupling)
    branch(G2, None, s * (h2.c_gate + h2.cgd) + 1 / h2.r_bias)
    branch(G2, S2, s * h2.cgs)
    branch(S2, None, corner.c2.admittance(code2, s) + h2.g_source + s * h2.c_source + h2.gds)
    y[..., S2, G2] -= h2.gm
    y[..., S2, S2] += h2.gm
    return y


def _out_current(v, freq, h2):
    """Current that H2 injects into OUT, from the node voltages."""
    s = 2j * math.pi * freq
    return -h2.gm * (v[..., G2] - v[..., S2]) + h2.gds * v[..., S2] + s * h2.cgd * v[..., G2]


def h_path(freq, code1, code2, corner, band):
    """H path transconductance i_out / v_x (S); positive cancels g_sub."""
    p = corner.bands[band]
    y = _matrix(freq, code1, code2, corner, band)
    drive = np.zeros(y.shape[:-1], dtype=complex)
    drive[..., G1] = 2j * math.pi * freq * p.h1.c_coupling
    v = np.linalg.solve(y, drive[..., None])[..., 0]
    return _out_current(v, freq, p.h2)


def g_sub(freq, corner, band):
    main = corner.bands[band].main
    values = np.array(main.g_sub)
    return (np.interp(freq, main.freqs, np.abs(values))
            * np.exp(1j * np.interp(freq, main.freqs, np.unwrap(np.angle(values)))))


def gain_off_db(freq, corner, band):
    main = corner.bands[band].main
    return np.interp(freq, main.freqs, main.gain_db)


# ---------------------------------------------------------------------------
# rejection map and best code
# ---------------------------------------------------------------------------

def band_for(f1_hz):
    return 1 if f1_hz > BAND_SPLIT_HZ else 0


def ratio(freq, code1, code2, corner, band):
    """Gain with rejection on over gain with rejection off."""
    return 1 - h_path(freq, code1, code2, corner, band) / g_sub(freq, corner, band)


def rejection_map(f1_hz, corner, band=None):
    """Rejection and wanted loss (dB) over all code pairs, indexed [h1, h2]."""
    band = band_for(f1_hz) if band is None else band
    code1, code2 = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    wanted = ratio(f1_hz, code1, code2, corner, band)
    blocker = ratio(3 * f1_hz, code1, code2, corner, band)
    natural = gain_off_db(f1_hz, corner, band) - gain_off_db(3 * f1_hz, corner, band)
    rejection = natural + 20 * np.log10(np.abs(wanted) / np.abs(blocker))
    loss = -20 * np.log10(np.abs(wanted))
    return rejection, loss


def best_code(f1_hz, corner, band=None, loss_limit=LOSS_LIMIT_DB):
    """Best code pair within the wanted-loss limit."""
    band = band_for(f1_hz) if band is None else band
    rejection, loss = rejection_map(f1_hz, corner, band)
    allowed = np.where(loss <= loss_limit, rejection, -np.inf)
    h1, h2 = np.unravel_index(int(np.argmax(allowed)), allowed.shape)
    return dict(h1=int(h1), h2=int(h2), band=band, rej_db=float(rejection[h1, h2]),
                loss_db=float(loss[h1, h2]))


def step_ratios(corner, band, h1, h2):
    """Source capacitance ratio of one LSB step up from each chosen code."""
    p = corner.bands[band]
    steps = []
    for array, offset, code in ((corner.c1, p.h1.c_source, h1), (corner.c2, p.h2.c_source, h2)):
        code = min(int(code), CODES - 2)
        steps.append(array.capacitance(code + 1, offset) / array.capacitance(code, offset))
    return tuple(steps)


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------

def noise_sources(corner, band):
    """Current noise (A^2/Hz) of each H-path source and where it enters."""
    p = corner.bands[band]
    thermal = 4 * BOLTZMANN * (corner.temp + 273.15)
    return {
        "h1_source": ({S1: 1.0}, p.h1.noise_source),
        "h1_channel": ({N1: 1.0, S1: -1.0}, thermal * NOISE_GAMMA * p.h1.gm),
        "n1_sink": ({N1: 1.0}, p.n1.noise_sink),
        "r1": ({N1: 1.0}, thermal / p.n1.r1),
        "rz": ({NZ: 1.0, N1: -1.0}, thermal / p.n1.rz),
        "h2_sink": ({S2: 1.0}, p.h2.noise_source),
        "h2_channel": ({S2: 1.0}, thermal * NOISE_GAMMA * p.h2.gm),
    }


def h_noise(f_hz, code1, code2, corner, band):
    """Noise of each H-path source referred to X (V^2/Hz).

    Each output current is divided by |g_sub - H| at f_hz, the wanted
    signal's own transfer from X, so that the figures add to the noise of
    the LNA at X.
    """
    p = corner.bands[band]
    inverse = np.linalg.inv(_matrix(f_hz, code1, code2, corner, band))
    wanted = np.abs(g_sub(f_hz, corner, band) - h_path(f_hz, code1, code2, corner, band)) ** 2
    result = {}
    for name, (inject, density) in noise_sources(corner, band).items():
        v = sum(inverse[..., :, node] * value for node, value in inject.items())
        current = _out_current(v, f_hz, p.h2)
        if name == "h2_channel":
            current = current - 1.0
        result[name] = float(np.abs(current) ** 2 * density / wanted)
    return result


def noise_figure_db(f_hz, code1, code2, corner, band):
    """NF with rejection on: the rejection-off NF plus the H-path sources."""
    main = corner.bands[band].main
    source = 4 * BOLTZMANN * T0 * 50.0 * main.a_emf ** 2
    h_total = sum(h_noise(f_hz, code1, code2, corner, band).values())
    return 10 * math.log10(10 ** (main.nf_off_db / 10) + h_total / source)


# ---------------------------------------------------------------------------
# fitted parameters
# ---------------------------------------------------------------------------
# PARAMETERS BEGIN
PARAMETERS = {
    "tt": {
        "temp": 27.0,
        "c1": {"unit": 5.997e-14, "r_on": 81.27, "c_off": 4.354e-15, "fixed": 0},
        "c2": {"unit": 1.374e-13, "r_on": 32.51, "c_off": 1.089e-14, "fixed": 4.619e-13},
        "bands": {
            0: {
                "h1": {"gm": 0.009133, "gds": 0.0006499, "cgs": 7.595e-14, "cgd": 3.92e-14, "c_drain_source": 1.885e-14, "c_coupling": 5.695e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0001653, "c_source": 1.846e-13, "noise_source": 1.316e-22},
                "h2": {"gm": 0.01213, "gds": 0.001103, "cgs": 7.512e-14, "cgd": 4.491e-14, "c_drain_source": 0, "c_coupling": 1.733e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0005068, "c_source": 9.704e-14, "noise_source": 1.205e-22},
                "n1": {"r1": 815.5, "rz": 4674, "cz": 2.261e-12, "c_node": 8.273e-14, "g_sink": 0.0006674, "noise_sink": 8.483e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (22.93, 22.90, 22.38, 21.85, 20.22, 19.87, 18.40, 16.92, 14.74, 11.32, 8.82, 8.23),
                    "g_sub":   ((0.0159, 0.00195), (0.016, 0.00149), (0.01612, 0.000736), (0.01615, 0.000435), (0.01618, -7.32e-05), (0.01619, -0.000154), (0.0162, -0.000449), (0.01618, -0.00069), (0.0162, -0.00103), (0.01621, -0.00155), (0.01621, -0.00194), (0.01621, -0.00203)),
                    "nf_off_db": 3.111, "a_emf": 3.322},
            },
            1: {
                "h1": {"gm": 0.01329, "gds": 0.001163, "cgs": 7.982e-14, "cgd": 4.029e-14, "c_drain_source": 1.925e-14, "c_coupling": 5.695e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0003444, "c_source": 1.976e-13, "noise_source": 1.722e-22},
                "h2": {"gm": 0.01869, "gds": 0.001983, "cgs": 8.243e-14, "cgd": 4.667e-14, "c_drain_source": 0, "c_coupling": 1.733e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0007065, "c_source": 1.001e-13, "noise_source": 1.526e-22},
                "n1": {"r1": 815.5, "rz": 4674, "cz": 2.261e-12, "c_node": 7.997e-14, "g_sink": 0.000632, "noise_sink": 1.106e-22},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (20.45, 20.35, 19.72, 19.13, 17.34, 16.96, 15.37, 13.76, 11.41, 7.79, 5.18, 4.56),
                    "g_sub":   ((0.009532, 0.00107), (0.00959, 0.000795), (0.00966, 0.00031), (0.009679, 0.000105), (0.009704, -0.00027), (0.009707, -0.000333), (0.009717, -0.000571), (0.009698, -0.000771), (0.009715, -0.00106), (0.00972, -0.00152), (0.009721, -0.00188), (0.009721, -0.00196)),
                    "nf_off_db": 3.946, "a_emf": 3.375},
            },
        },
    },
    "slow_cold": {
        "temp": -20.0,
        "c1": {"unit": 6.586e-14, "r_on": 96.97, "c_off": 4.364e-15, "fixed": 0},
        "c2": {"unit": 1.509e-13, "r_on": 38.79, "c_off": 1.091e-14, "fixed": 5.072e-13},
        "bands": {
            0: {
                "h1": {"gm": 0.009528, "gds": 0.0006142, "cgs": 7.464e-14, "cgd": 3.787e-14, "c_drain_source": 1.902e-14, "c_coupling": 6.254e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.000252, "c_source": 1.947e-13, "noise_source": 1.106e-22},
                "h2": {"gm": 0.01333, "gds": 0.001097, "cgs": 7.921e-14, "cgd": 4.474e-14, "c_drain_source": 0, "c_coupling": 1.903e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.0004272, "c_source": 9.695e-14, "noise_source": 1.056e-22},
                "n1": {"r1": 889, "rz": 5096, "cz": 2.483e-12, "c_node": 8.742e-14, "g_sink": 0.0007349, "noise_sink": 7.216e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (23.52, 23.41, 22.69, 22.03, 20.06, 19.64, 17.93, 16.23, 13.76, 9.97, 7.25, 6.61),
                    "g_sub":   ((0.01367, 0.00137), (0.01374, 0.00103), (0.01381, 0.000446), (0.01383, 0.000205), (0.01386, -0.000222), (0.01386, -0.000293), (0.01387, -0.000556), (0.01386, -0.000771), (0.01387, -0.00109), (0.01387, -0.00158), (0.01387, -0.00195), (0.01387, -0.00205)),
                    "nf_off_db": 3.024, "a_emf": 3.285},
            },
            1: {
                "h1": {"gm": 0.01369, "gds": 0.0009763, "cgs": 7.772e-14, "cgd": 3.834e-14, "c_drain_source": 1.918e-14, "c_coupling": 6.254e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.0008332, "c_source": 2.261e-13, "noise_source": 1.39e-22},
                "h2": {"gm": 0.01959, "gds": 0.002394, "cgs": 8.522e-14, "cgd": 4.772e-14, "c_drain_source": 0, "c_coupling": 1.903e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.0005594, "c_source": 9.895e-14, "noise_source": 1.305e-22},
                "n1": {"r1": 889, "rz": 5096, "cz": 2.483e-12, "c_node": 8.69e-14, "g_sink": 0.0007929, "noise_sink": 9.128e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (20.25, 20.07, 19.22, 18.49, 16.34, 15.88, 14.03, 12.19, 9.57, 5.62, 2.82, 2.17),
                    "g_sub":   ((0.00756, 0.000677), (0.007595, 0.000477), (0.007639, 0.000114), (0.007652, -4.96e-05), (0.00767, -0.000365), (0.007672, -0.00042), (0.007679, -0.000634), (0.007664, -0.000813), (0.007676, -0.00108), (0.007679, -0.00152), (0.00768, -0.00186), (0.007679, -0.00194)),
                    "nf_off_db": 4.083, "a_emf": 3.361},
            },
        },
    },
    "fast_hot": {
        "temp": 85.0,
        "c1": {"unit": 5.409e-14, "r_on": 82.26, "c_off": 4.359e-15, "fixed": 0},
        "c2": {"unit": 1.239e-13, "r_on": 32.91, "c_off": 1.09e-14, "fixed": 4.165e-13},
        "bands": {
            0: {
                "h1": {"gm": 0.008692, "gds": 0.000766, "cgs": 7.703e-14, "cgd": 4.093e-14, "c_drain_source": 1.897e-14, "c_coupling": 5.136e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.0001237, "c_source": 1.74e-13, "noise_source": 1.555e-22},
                "h2": {"gm": 0.01101, "gds": 0.001051, "cgs": 7.185e-14, "cgd": 4.503e-14, "c_drain_source": 0, "c_coupling": 1.562e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.0006676, "c_source": 9.961e-14, "noise_source": 1.34e-22},
                "n1": {"r1": 743.4, "rz": 4261, "cz": 2.039e-12, "c_node": 8.177e-14, "g_sink": 0.0007283, "noise_sink": 9.699e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (22.41, 22.47, 22.13, 21.71, 20.34, 20.04, 18.77, 17.48, 15.54, 12.48, 10.21, 9.66),
                    "g_sub":   ((0.01853, 0.00278), (0.0187, 0.00217), (0.01889, 0.00116), (0.01894, 0.000776), (0.01899, 0.000149), (0.019, 5.2e-05), (0.01902, -0.000289), (0.019, -0.000569), (0.01902, -0.000935), (0.01903, -0.0015), (0.01903, -0.00191), (0.01903, -0.00201)),
                    "nf_off_db": 3.199, "a_emf": 3.382},
            },
            1: {
                "h1": {"gm": 0.01266, "gds": 0.001685, "cgs": 8.155e-14, "cgd": 4.334e-14, "c_drain_source": 1.962e-14, "c_coupling": 5.136e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.0002293, "c_source": 1.858e-13, "noise_source": 2.08e-22},
                "h2": {"gm": 0.01732, "gds": 0.001804, "cgs": 8.014e-14, "cgd": 4.645e-14, "c_drain_source": 0, "c_coupling": 1.562e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.001011, "c_source": 1.044e-13, "noise_source": 1.732e-22},
                "n1": {"r1": 743.4, "rz": 4261, "cz": 2.039e-12, "c_node": 7.824e-14, "g_sink": 0.0006643, "noise_sink": 1.301e-22},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (20.41, 20.39, 19.94, 19.47, 18.00, 17.67, 16.31, 14.92, 12.85, 9.59, 7.19, 6.62),
                    "g_sub":   ((0.01196, 0.00168), (0.01206, 0.00129), (0.01218, 0.000619), (0.01221, 0.000349), (0.01225, -0.000115), (0.01225, -0.00019), (0.01227, -0.000464), (0.01225, -0.000695), (0.01227, -0.00101), (0.01228, -0.00151), (0.01228, -0.00188), (0.01228, -0.00198)),
                    "nf_off_db": 3.853, "a_emf": 3.420},
            },
        },
    },
}
# PARAMETERS END
