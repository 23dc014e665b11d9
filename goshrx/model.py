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
                "h1": {"gm": 0.009155, "gds": 0.0006374, "cgs": 7.585e-14, "cgd": 3.905e-14, "c_drain_source": 1.875e-14, "c_coupling": 5.695e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0001651, "c_source": 1.845e-13, "noise_source": 1.316e-22},
                "h2": {"gm": 0.01234, "gds": 0.001058, "cgs": 7.474e-14, "cgd": 4.461e-14, "c_drain_source": 0, "c_coupling": 1.733e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0005794, "c_source": 1.332e-13, "noise_source": 1.33e-22},
                "n1": {"r1": 815.5, "rz": 4674, "cz": 2.261e-12, "c_node": 8.923e-14, "g_sink": 0.0008428, "noise_sink": 8.713e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (22.72, 22.69, 22.14, 21.59, 19.91, 19.54, 18.02, 16.49, 14.24, 10.73, 8.17, 7.56),
                    "g_sub":   ((0.01554, 0.0019), (0.01564, 0.00145), (0.01575, 0.000711), (0.01578, 0.000416), (0.01582, -8.54e-05), (0.01582, -0.000166), (0.01583, -0.000457), (0.01581, -0.000696), (0.01583, -0.00103), (0.01584, -0.00155), (0.01584, -0.00194), (0.01584, -0.00203)),
                    "nf_off_db": 3.145, "a_emf": 3.327},
            },
            1: {
                "h1": {"gm": 0.01339, "gds": 0.001096, "cgs": 7.957e-14, "cgd": 3.99e-14, "c_drain_source": 1.903e-14, "c_coupling": 5.695e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0003424, "c_source": 1.974e-13, "noise_source": 1.723e-22},
                "h2": {"gm": 0.01895, "gds": 0.001668, "cgs": 8.138e-14, "cgd": 4.561e-14, "c_drain_source": 0, "c_coupling": 1.733e-12,
                       "c_gate": 5e-15, "r_bias": 2.984e+04, "g_source": 0.0008626, "c_source": 1.397e-13, "noise_source": 1.657e-22},
                "n1": {"r1": 815.5, "rz": 4674, "cz": 2.261e-12, "c_node": 8.668e-14, "g_sink": 0.0008161, "noise_sink": 1.139e-22},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (19.92, 19.81, 19.13, 18.52, 16.65, 16.25, 14.60, 12.93, 10.50, 6.79, 4.12, 3.50),
                    "g_sub":   ((0.008955, 0.000993), (0.009009, 0.000732), (0.009074, 0.000272), (0.009093, 7.52e-05), (0.009116, -0.000287), (0.009119, -0.000349), (0.009129, -0.000581), (0.00911, -0.000777), (0.009127, -0.00106), (0.009132, -0.00152), (0.009133, -0.00187), (0.009133, -0.00195)),
                    "nf_off_db": 4.119, "a_emf": 3.385},
            },
        },
    },
    "slow_cold": {
        "temp": -20.0,
        "c1": {"unit": 6.586e-14, "r_on": 96.97, "c_off": 4.364e-15, "fixed": 0},
        "c2": {"unit": 1.509e-13, "r_on": 38.79, "c_off": 1.091e-14, "fixed": 5.072e-13},
        "bands": {
            0: {
                "h1": {"gm": 0.009546, "gds": 0.0006068, "cgs": 7.456e-14, "cgd": 3.775e-14, "c_drain_source": 1.894e-14, "c_coupling": 6.254e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.0002515, "c_source": 1.946e-13, "noise_source": 1.106e-22},
                "h2": {"gm": 0.01348, "gds": 0.0009773, "cgs": 7.824e-14, "cgd": 4.409e-14, "c_drain_source": 0, "c_coupling": 1.903e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.0004948, "c_source": 1.334e-13, "noise_source": 1.156e-22},
                "n1": {"r1": 889, "rz": 5096, "cz": 2.483e-12, "c_node": 9.56e-14, "g_sink": 0.0009883, "noise_sink": 7.374e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (23.28, 23.16, 22.40, 21.71, 19.67, 19.23, 17.46, 15.70, 13.16, 9.29, 6.51, 5.86),
                    "g_sub":   ((0.01331, 0.00133), (0.01337, 0.000998), (0.01345, 0.000425), (0.01347, 0.000189), (0.01349, -0.000232), (0.01349, -0.000301), (0.0135, -0.000561), (0.01349, -0.000775), (0.0135, -0.00109), (0.0135, -0.00157), (0.01351, -0.00195), (0.01351, -0.00204)),
                    "nf_off_db": 3.066, "a_emf": 3.292},
            },
            1: {
                "h1": {"gm": 0.01374, "gds": 0.0009511, "cgs": 7.757e-14, "cgd": 3.811e-14, "c_drain_source": 1.903e-14, "c_coupling": 6.254e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.0008207, "c_source": 2.254e-13, "noise_source": 1.392e-22},
                "h2": {"gm": 0.02011, "gds": 0.001436, "cgs": 8.301e-14, "cgd": 4.466e-14, "c_drain_source": 0, "c_coupling": 1.903e-12,
                       "c_gate": 5e-15, "r_bias": 3.253e+04, "g_source": 0.000778, "c_source": 1.415e-13, "noise_source": 1.396e-22},
                "n1": {"r1": 889, "rz": 5096, "cz": 2.483e-12, "c_node": 9.69e-14, "g_sink": 0.001152, "noise_sink": 9.319e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (19.50, 19.31, 18.41, 17.64, 15.39, 14.91, 12.99, 11.09, 8.40, 4.37, 1.55, 0.89),
                    "g_sub":   ((0.006934, 0.000606), (0.006966, 0.000421), (0.007007, 8.04e-05), (0.007019, -7.45e-05), (0.007035, -0.000378), (0.007038, -0.000431), (0.007045, -0.000639), (0.007029, -0.000814), (0.007041, -0.00108), (0.007044, -0.00151), (0.007045, -0.00184), (0.007045, -0.00192)),
                    "nf_off_db": 4.351, "a_emf": 3.375},
            },
        },
    },
    "fast_hot": {
        "temp": 85.0,
        "c1": {"unit": 5.409e-14, "r_on": 82.26, "c_off": 4.359e-15, "fixed": 0},
        "c2": {"unit": 1.239e-13, "r_on": 32.91, "c_off": 1.09e-14, "fixed": 4.165e-13},
        "bands": {
            0: {
                "h1": {"gm": 0.008727, "gds": 0.0007358, "cgs": 7.689e-14, "cgd": 4.068e-14, "c_drain_source": 1.884e-14, "c_coupling": 5.136e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.0001236, "c_source": 1.74e-13, "noise_source": 1.555e-22},
                "h2": {"gm": 0.01125, "gds": 0.001021, "cgs": 7.169e-14, "cgd": 4.478e-14, "c_drain_source": 0, "c_coupling": 1.562e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.0007937, "c_source": 1.377e-13, "noise_source": 1.49e-22},
                "n1": {"r1": 743.4, "rz": 4261, "cz": 2.039e-12, "c_node": 8.782e-14, "g_sink": 0.0008913, "noise_sink": 9.963e-23},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (22.24, 22.30, 21.94, 21.50, 20.09, 19.77, 18.47, 17.14, 15.14, 11.98, 9.65, 9.09),
                    "g_sub":   ((0.01817, 0.00272), (0.01833, 0.00212), (0.01852, 0.00113), (0.01857, 0.000753), (0.01862, 0.000134), (0.01863, 3.87e-05), (0.01865, -0.000299), (0.01863, -0.000576), (0.01865, -0.00094), (0.01866, -0.0015), (0.01866, -0.00191), (0.01867, -0.00201)),
                    "nf_off_db": 3.228, "a_emf": 3.385},
            },
            1: {
                "h1": {"gm": 0.01285, "gds": 0.001479, "cgs": 8.128e-14, "cgd": 4.251e-14, "c_drain_source": 1.934e-14, "c_coupling": 5.136e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.0002284, "c_source": 1.856e-13, "noise_source": 2.081e-22},
                "h2": {"gm": 0.01749, "gds": 0.00162, "cgs": 7.932e-14, "cgd": 4.579e-14, "c_drain_source": 0, "c_coupling": 1.562e-12,
                       "c_gate": 5e-15, "r_bias": 2.72e+04, "g_source": 0.001324, "c_source": 1.482e-13, "noise_source": 1.89e-22},
                "n1": {"r1": 743.4, "rz": 4261, "cz": 2.039e-12, "c_node": 8.424e-14, "g_sink": 0.0008258, "noise_sink": 1.341e-22},
                "main": {
                    "freqs":   (4e+08, 5e+08, 8e+08, 1e+09, 1.5e+09, 1.6e+09, 2e+09, 2.4e+09, 3e+09, 4e+09, 4.8e+09, 5e+09),
                    "gain_db": (20.03, 20.00, 19.52, 19.03, 17.49, 17.15, 15.73, 14.29, 12.14, 8.77, 6.30, 5.72),
                    "g_sub":   ((0.01135, 0.00158), (0.01145, 0.00121), (0.01156, 0.00057), (0.01159, 0.000311), (0.01163, -0.000138), (0.01163, -0.000211), (0.01164, -0.000479), (0.01162, -0.000705), (0.01165, -0.00101), (0.01165, -0.00151), (0.01166, -0.00188), (0.01166, -0.00197)),
                    "nf_off_db": 3.981, "a_emf": 3.426},
            },
        },
    },
}
# PARAMETERS END
