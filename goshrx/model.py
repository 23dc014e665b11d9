# ==========================================================================
# model.py   main and high-pass path gains against both codes
# ==========================================================================
"""Small-signal model of the cancellation at OUT.

The high-pass path from X through H1, the N1 network and H2 is solved as a
seven-node admittance matrix (g1, s1, n1, nz, g2, s2, out).  The SUB drives
OUT with the current -g_sub v_x into y_out, OUT's admittance from the SUB,
the mixer and the wire, and H2 draws its current from the same node, so
that the H path current divides between H2's drain and y_out.  The gain
into the mixer with rejection on is

    G_on(f) = G_off(f) a(f) v_out / v_idle

where G_off is the gain with rejection off, v_idle is v_out with H2's gate
at AC ground and both codes at MIDDLE, and a(f) is the measured gain in
that idle condition over G_off.  With OUT at AC ground (a table without
y_out) the gain is G_off(f) (1 - H/g_sub), where H is the H path's
short-circuit transconductance.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from goshrx.model_table import PARAMETERS

BOLTZMANN = 1.380649e-23
T0 = 290.0
BITS = 5
CODES = 2 ** BITS
MIDDLE = CODES // 2
LOSS_LIMIT_DB = 3.0
GAIN_LIMIT_DB = 1.0
# upper f1 of band states 0 to 2, set from the LO plan
BAND_EDGES_HZ = (0.50e9, 0.70e9, 1.10e9)
STATES = len(BAND_EDGES_HZ) + 1
NOISE_GAMMA = 1.0


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------

@dataclass
class Array:
    unit: float          # unit capacitance (F)
    r_on: float          # switch on-resistance of one unit (ohm)
    c_off: float         # open switch capacitance of one unit to ground, gate network aside (F)
    fixed: float         # fixed capacitance beside the array (F)
    bits: tuple = (1.0,) * BITS   # capacitance of each bit's units over the unit
    c_gate_drain: float = 0.0     # open switch, drain to gate (F)
    c_gate_source: float = 0.0    # open switch, gate to source and body (F)
    r_gate: float = 0.0           # output resistance of the code bit's driver (ohm)

    def off_units(self, count, s):
        """Admittance of `count` open units of one bit, whose gates share their driver.

        The driver holds the gates through its output resistance only, so
        above a GHz the gates follow the drains through Cgd and the open
        switch's capacitance falls.
        """
        bottom = s * count * self.c_off
        if self.c_gate_drain > 0:
            gate = s * count * self.c_gate_source + (1 / self.r_gate if self.r_gate > 0 else 1e12)
            through = s * count * self.c_gate_drain
            bottom = bottom + through * gate / (through + gate)
        top = s * count * self.unit
        return top * bottom / (top + bottom)

    def admittance(self, code, s):
        code = np.asarray(code)
        on = 1 / (self.r_on + 1 / (s * self.unit))
        total = s * self.fixed
        for bit in range(BITS):
            closed = (code >> bit) & 1
            total = total + closed * 2 ** bit * self.bits[bit] * on + (1 - closed) * self.off_units(2 ** bit, s)
        return total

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
    gmb: float = 0.0       # body transconductance, H2 only (S)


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
    freqs: tuple         # frequencies of the two tables below (Hz)
    gain_db: tuple       # gain into mix with rejection off (dB from the available voltage)
    g_sub: tuple         # SUB short-circuit transconductance into OUT (S, complex)
    nf_freqs: tuple      # frequencies of the two noise tables below (Hz)
    nf_off_db: tuple     # noise figure with rejection off
    a_emf: tuple         # gain from the port EMF to X
    y_out: tuple = ()    # OUT to ground with rejection on, H2 aside (S, complex, on freqs); none: OUT at AC ground
    idle_gain: tuple = ()  # gain with rejection on and H2's gate grounded over gain_db (complex, on freqs)

    def noise_at(self, freq):
        """Noise figure with rejection off (dB) and gain from the EMF to X at a frequency."""
        return (float(np.interp(freq, self.nf_freqs, self.nf_off_db)),
                float(np.interp(freq, self.nf_freqs, self.a_emf)))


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
    bands: dict          # band state (0 to 3) -> Band
    h1_vdsat: dict = field(default_factory=dict)   # band state -> H1 saturation voltage (V)


def _array(values):
    values = dict(values)
    values["bits"] = tuple(values.get("bits", (1.0,) * BITS))
    return Array(**values)


def from_table(table, name):
    """Model of one corner from a parameter table (entries beyond the model's are ignored)."""
    bands = {}
    for band, values in table["bands"].items():
        main = dict(values["main"])
        for key in ("freqs", "gain_db", "nf_freqs", "nf_off_db", "a_emf"):
            main[key] = tuple(main[key])
        for key in ("g_sub", "y_out", "idle_gain"):
            main[key] = tuple(complex(re, im) for re, im in main.get(key, ()))
        bands[int(band)] = Band(h1=Stage(**values["h1"]), h2=Stage(**values["h2"]),
                                n1=Network(**values["n1"]), main=MainPath(**main))
    vdsat = {int(band): value for band, value in table.get("h1_vdsat", {}).items()}
    return Corner(name=name, temp=table["temp"], c1=_array(table["c1"]), c2=_array(table["c2"]),
                  bands=bands, h1_vdsat=vdsat)


def load(corner):
    """Model of one corner from the fitted parameter table."""
    return from_table(PARAMETERS[corner], corner)


# ---------------------------------------------------------------------------
# high-pass path
# ---------------------------------------------------------------------------

G1, S1, N1, NZ, G2, S2, OUT = range(7)
NODES = 7
# the H network without OUT, and without OUT or H2's gate
INNER = slice(0, OUT)
NOT_GATE2 = [G1, S1, N1, NZ, S2]


def _matrix(freq, code1, code2, corner, band):
    """Admittance matrices, one per code pair, shape (..., 7, 7), without OUT's load."""
    p = corner.bands[band]
    h1, h2, n1 = p.h1, p.h2, p.n1
    s = 2j * math.pi * freq
    code1, code2 = np.broadcast_arrays(np.asarray(code1), np.asarray(code2))
    y = np.zeros(code1.shape + (NODES, NODES), dtype=complex)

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

    # H2, NMOS: gm2 (v_g2 - v_s2) - gmb2 v_s2 flows from OUT into S2
    branch(N1, G2, s * h2.c_coupling)
    branch(G2, None, s * h2.c_gate + 1 / h2.r_bias)
    branch(G2, OUT, s * h2.cgd)
    branch(G2, S2, s * h2.cgs)
    branch(S2, None, corner.c2.admittance(code2, s) + h2.g_source + s * h2.c_source)
    branch(S2, OUT, h2.gds)
    y[..., S2, G2] -= h2.gm
    y[..., S2, S2] += h2.gm + h2.gmb
    y[..., OUT, G2] += h2.gm
    y[..., OUT, S2] -= h2.gm + h2.gmb
    return y


def _drive(freq, shape, corner, band):
    """Current into G1 through C_c1 and into OUT from the SUB, per volt at X."""
    drive = np.zeros(shape + (NODES,), dtype=complex)
    drive[..., G1] = 2j * math.pi * freq * corner.bands[band].h1.c_coupling
    drive[..., OUT] = -g_sub(freq, corner, band)
    return drive


def _out_current(y, v):
    """Current that the H network injects into OUT held at AC ground."""
    return -np.einsum("...j,...j->...", y[..., OUT, INNER], v)


def h_path(freq, code1, code2, corner, band):
    """H path short-circuit transconductance i_out / v_x (S), OUT at AC ground; positive cancels g_sub."""
    y = _matrix(freq, code1, code2, corner, band)
    drive = _drive(freq, y.shape[:-2], corner, band)[..., INNER]
    v = np.linalg.solve(y[..., INNER, INNER], drive[..., None])[..., 0]
    return _out_current(y, v)


def out_voltage(freq, code1, code2, corner, band, gate_grounded=False, load=None):
    """v_out / v_x with OUT loaded by y_out (or by load); gate_grounded holds H2's gate at AC ground."""
    y = _matrix(freq, code1, code2, corner, band)
    y[..., OUT, OUT] += y_out(freq, corner, band) if load is None else load
    drive = _drive(freq, y.shape[:-2], corner, band)
    if gate_grounded:
        keep = NOT_GATE2 + [OUT]
        y, drive = y[..., keep, :][..., :, keep], drive[..., keep]
    return np.linalg.solve(y, drive[..., None])[..., -1, 0]


def drain_admittance(freq, code1, code2, corner, band):
    """H2's drain admittance at OUT with its gate at AC ground (S)."""
    y = _matrix(freq, code1, code2, corner, band)
    inner = y[..., NOT_GATE2, :][..., :, NOT_GATE2]
    v = np.linalg.solve(inner, -y[..., NOT_GATE2, OUT][..., None])[..., 0]
    return y[..., OUT, OUT] + np.einsum("...j,...j->...", y[..., OUT, NOT_GATE2], v)


def _interpolate(freq, freqs, values):
    """Complex table value at a frequency, magnitude and phase interpolated apart."""
    values = np.array(values)
    return (np.interp(freq, freqs, np.abs(values))
            * np.exp(1j * np.interp(freq, freqs, np.unwrap(np.angle(values)))))


def g_sub(freq, corner, band):
    main = corner.bands[band].main
    return _interpolate(freq, main.freqs, main.g_sub)


def y_out(freq, corner, band):
    main = corner.bands[band].main
    return _interpolate(freq, main.freqs, main.y_out)


def gain_off_db(freq, corner, band):
    main = corner.bands[band].main
    return np.interp(freq, main.freqs, main.gain_db)


# ---------------------------------------------------------------------------
# rejection map and best code
# ---------------------------------------------------------------------------

def band_for(f1_hz):
    """Band state for a wanted frequency: the number of state edges below it."""
    return sum(f1_hz > edge for edge in BAND_EDGES_HZ)


def band_range(band):
    """Lowest and highest f1 (Hz) of a band state."""
    edges = (0.4e9,) + BAND_EDGES_HZ + (2.0e9,)
    return edges[band], edges[band + 1]


def band_bits(band):
    """hr_band0 and hr_band1 of a band state."""
    return band & 1, band >> 1


def ratio(freq, code1, code2, corner, band):
    """Gain with rejection on over gain with rejection off."""
    main = corner.bands[band].main
    if not main.y_out:
        return 1 - h_path(freq, code1, code2, corner, band) / g_sub(freq, corner, band)
    idle = out_voltage(freq, MIDDLE, MIDDLE, corner, band, gate_grounded=True)
    return (_interpolate(freq, main.freqs, main.idle_gain)
            * out_voltage(freq, code1, code2, corner, band) / idle)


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
    """Best code pair within the wanted-gain window: at most loss_limit lost
    and at most GAIN_LIMIT_DB added."""
    band = band_for(f1_hz) if band is None else band
    rejection, loss = rejection_map(f1_hz, corner, band)
    allowed = np.where((loss <= loss_limit) & (loss >= -GAIN_LIMIT_DB), rejection, -np.inf)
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
    y = _matrix(f_hz, code1, code2, corner, band)
    inverse = np.linalg.inv(y[..., INNER, INNER])
    wanted = np.abs(g_sub(f_hz, corner, band) - h_path(f_hz, code1, code2, corner, band)) ** 2
    result = {}
    for name, (inject, density) in noise_sources(corner, band).items():
        v = sum(inverse[..., :, node] * value for node, value in inject.items())
        current = _out_current(y, v)
        if name == "h2_channel":
            current = current - 1.0
        result[name] = float(np.abs(current) ** 2 * density / wanted)
    return result


def noise_figure_db(f_hz, code1, code2, corner, band):
    """NF with rejection on: the rejection-off NF plus the H-path sources."""
    nf_off_db, a_emf = corner.bands[band].main.noise_at(f_hz)
    source = 4 * BOLTZMANN * T0 * 50.0 * a_emf ** 2
    h_total = sum(h_noise(f_hz, code1, code2, corner, band).values())
    return 10 * math.log10(10 ** (nf_off_db / 10) + h_total / source)
