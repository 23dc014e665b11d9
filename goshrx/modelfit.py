# ==========================================================================
# modelfit.py   model parameters from block simulations
# ==========================================================================
import copy
import math
import re

import numpy as np
from scipy.optimize import least_squares

from goshrx import model, spice
from goshrx.fixture import fixture, reference_check
from tools import gen_hpf

BITS = model.BITS
MIDDLE = 16
LINE_AMPS = 20e-6
SWAP_OFF_AMPS = 1e-9
OUT_VOLTS = 0.6
X_VOLTS = 0.6
BAND_HZ = {0: [1.5e9], 1: [3.0e9, 4.8e9]}
MAIN_HZ = [0.4e9, 0.5e9, 0.8e9, 1.0e9, 1.5e9, 1.6e9, 2.0e9, 2.4e9, 3.0e9, 4.0e9, 4.8e9, 5.0e9]
NOISE_HZ = 0.8e9
FIT_CODES = [1 << bit for bit in range(BITS)]

# drawn sizes, from the generator of the two blocks
CMIM_F_PER_UM2 = gen_hpf.CMIM_F_PER_UM2
SIZES = gen_hpf.SIZES
FILTER_UM = 40.0
R_BIAS_OHM = 30e3
WIRE_N1 = 12e-15
GATE_WIRE = 5e-15

DEVICES = {
    "h1":   "n.xhpf1.xmh1.nsg13_lv_pmos",
    "src1": "n.xhpf1.xmo1.nsg13_lv_pmos",
    "snk1": "n.xhpf1.xmo2.nsg13_lv_nmos",
    "h2":   "n.xhpf2.xmh2.nsg13_lv_nmos",
    "snk2": "n.xhpf2.xmo1.nsg13_lv_nmos",
    "on1":  "n.xhpf1.xs1_4_0.nsg13_lv_nmos",
    "off1": "n.xhpf1.xs1_0_0.nsg13_lv_nmos",
    "on2":  "n.xhpf2.xs2_4_0.nsg13_lv_nmos",
    "off2": "n.xhpf2.xs2_0_0.nsg13_lv_nmos",
}
DEVICE_VALUES = ["gm", "gds", "gmb", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cjs", "cdb", "csb"]
LINE_SOURCES = ["ibp1", "ibg1", "ibn1", "ibh2", "ibg2"]


STALE = re.compile(r"(?i)fail|abort|iteration limit")


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

def run(name, deck, env):
    """spice.run, and a failed analysis also fails the run.

    A failed AC point leaves the vectors of the one before, which the echo
    lines would print again as its result.
    """
    text = spice.run(name, deck, env=env)
    log = (env["dir"] / f"{name}.log").read_text()
    stale = [line for line in log.splitlines() if STALE.search(line)]
    if stale:
        raise spice.SpiceError(f"{name}: analysis failed\n" + "\n".join(stale[:5]))
    return text


# ---------------------------------------------------------------------------
# block deck: H1, N1 and H2 with bench bias lines
# ---------------------------------------------------------------------------

def agreement_pairs():
    """Codes 0, 7, 15, 23 and 31 of each array with the other at its middle code."""
    codes = [0, 7, 15, 23, 31]
    return [(code, MIDDLE) for code in codes] + [(MIDDLE, code) for code in codes]


def fit_pairs():
    pairs = [(code, MIDDLE) for code in FIT_CODES] + [(MIDDLE, code) for code in FIT_CODES]
    return list(dict.fromkeys(pairs))


def points(pairs):
    """Every (band, h1, h2, frequency) at which the H path is compared for these pairs."""
    return [(band, h1, h2, freq) for band in (0, 1) for h1, h2 in pairs for freq in BAND_HZ[band]]


def code_alters(vdd, h1, h2):
    lines = []
    for bit in range(BITS):
        lines.append(f"alter vc1_{bit} dc = {vdd * ((h1 >> bit) & 1):g}")
        lines.append(f"alter vc2_{bit} dc = {vdd * ((h2 >> bit) & 1):g}")
    return lines


def block_deck(vdd, pairs):
    """Operating point and AC of the H path in both bands, every pair at every band frequency."""
    codes = []
    for bit in range(BITS):
        codes.append(f"Vc1_{bit} h1_b{bit} 0 {vdd * ((MIDDLE >> bit) & 1):g}")
        codes.append(f"Vc2_{bit} h2_b{bit} 0 {vdd * ((MIDDLE >> bit) & 1):g}")
    netlist = f"""
* supply, drive and OUT held at AC ground
Vdd   vdd   0   {vdd:g}
Vx    x     0   dc {X_VOLTS:g} ac 1
Vo    out   0   {OUT_VOLTS:g}

* bias lines
Ibp1  ibp_h1   0        {LINE_AMPS:g}
Ibg1  vdd      ibn_h1g  {LINE_AMPS:g}
Ibn1  vdd      ibn_n1   {LINE_AMPS:g}
Ibh2  vdd      ibn_h2   {LINE_AMPS:g}
Ibg2  vdd      ibn_h2g  {LINE_AMPS:g}
Ibsw  vdd      ibn_swap {SWAP_OFF_AMPS:g}

* The H1 source line starts from zero with every device on it off, which
* gives a singular matrix on each operating point without this guess.
.nodeset v(ibp_h1)={vdd / 2:g} v(xhpf1.pg1)={vdd / 2:g}

* codes
{chr(10).join(codes)}

Xhpf1 x  n1  h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 vdd 0 ibp_h1 ibn_h1g ibn_n1 goshrx_hpf1
Xhpf2 n1 out h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 vdd 0 ibn_h2 ibn_h2g ibn_swap goshrx_hpf2
XCW   n1 0 cparasitic c={WIRE_N1:g}

* probes of the capacitor and resistor corners
Vcu   cu 0 dc 0 ac 1
XCU   cu 0 cap_cmim w={SIZES["c1u_um"]}u l={SIZES["c1u_um"]}u
Vrp   rp 0 dc 0 ac 1
XRP   rp 0 0 rppd {gen_hpf.rppd(SIZES["r1"])}
"""
    control = []
    for band in (0, 1):
        for name in LINE_SOURCES:
            control.append(f"alter {name} dc = {LINE_AMPS * (band + 1):g}")
        control += code_alters(vdd, MIDDLE, MIDDLE)
        control.append("op")
        for label, device in DEVICES.items():
            for value in DEVICE_VALUES:
                control += [f"let opv = @{device}[{value}]", f'echo "OP {band} {label} {value} $&opv"']
        if band == 0:
            control += ["ac lin 1 1e9 1e9",
                        "let cunit = -imag(i(vcu)) / (2 * pi * 1e9)",
                        "let rprobe = -1 / real(i(vrp))",
                        'echo "PROBE unit $&cunit"',
                        'echo "PROBE r1 $&rprobe"']
        for h1, h2 in pairs:
            control += code_alters(vdd, h1, h2)
            for freq in BAND_HZ[band]:
                control += [f"ac lin 1 {freq:g} {freq:g}",
                            "let hre = real(i(vo) / v(x))",
                            "let him = imag(i(vo) / v(x))",
                            f'echo "AC {band} {h1} {h2} {freq:g} $&hre $&him"']
    return netlist + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_block(text, pairs):
    values = {0: {}, 1: {}}
    probes, gains = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "OP" and len(words) == 5:
            values[int(words[1])].setdefault(words[2], {})[words[3]] = float(words[4])
        elif words[0] == "PROBE" and len(words) == 3:
            probes[words[1]] = float(words[2])
        elif words[0] == "AC" and len(words) == 7:
            key = (int(words[1]), int(words[2]), int(words[3]), float(words[4]))
            gains[key] = complex(float(words[5]), float(words[6]))
    for band in (0, 1):
        for label in DEVICES:
            missing = [value for value in DEVICE_VALUES if value not in values[band].get(label, {})]
            if missing:
                raise spice.SpiceError(f"block run: {label} in band {band} lacks {', '.join(missing)}")
    if set(probes) != {"unit", "r1"}:
        raise spice.SpiceError("block run: capacitor or resistor probe missing")
    expected = set(points(pairs))
    if not expected <= set(gains):
        raise spice.SpiceError(f"block run: {len(expected - set(gains))} AC points missing")
    if not all(np.isfinite(value) and value != 0 for value in gains.values()):
        raise spice.SpiceError("block run: zero or non-finite H-path gain")
    return values, probes, gains


# ---------------------------------------------------------------------------
# main path in the top level
# ---------------------------------------------------------------------------

def main_deck(vdd):
    """Gain into mix, X, noise at 0.8 GHz, then g_sub as the current into a short on OUT.

    g_sub is taken with rejection on and H2's gate held at AC ground, because
    the SUB's operating point moves with hr_en (the swap sink and H2's sink
    sit at different drain voltages) and the cancellation happens in that
    state.
    """
    control = ["op"]
    control += reference_check().strip().splitlines()
    for band in (0, 1):
        control += [f"alter vhr_band dc = {vdd * band:g}", "alter cshort = 1e-18"]
        for freq in MAIN_HZ:
            control += [f"ac lin 1 {freq:g} {freq:g}",
                        "let gre = real(v(mix))",
                        "let gim = imag(v(mix))",
                        "let xre = real(v(xdut.x))",
                        "let xim = imag(v(xdut.x))",
                        f'echo "GAIN {band} {freq:g} $&gre $&gim $&xre $&xim"']
        control += [f"noise v(mix) vs lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                    "let onoise2 = onoise_spectrum ^ 2",
                    f'echo "NOISE {band} $&onoise2"',
                    "alter cshort = 1",
                    f"alter vhr_en dc = {vdd:g}",
                    "alter cgate2 = 1"]
        for freq in MAIN_HZ:
            control += [f"ac lin 1 {freq:g} {freq:g}",
                        "let sre = real(-i(vshort) / v(xdut.x))",
                        "let sim = imag(-i(vshort) / v(xdut.x))",
                        f'echo "GSUB {band} {freq:g} $&sre $&sim"']
        control += ["alter vhr_en dc = 0", "alter cgate2 = 1e-18"]
    deck = fixture(vdd, 0, 0, enable=0, band=0)
    deck += """
* AC short on OUT, opened for the gain runs
Vshort out   short 0
Cshort short 0     1e-18

* AC ground on H2's gate for the g_sub runs
Cgate2 xdut.xcore.xhpf2.g2 0 1e-18
"""
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_main(text):
    gains, short, noise = {0: {}, 1: {}}, {0: {}, 1: {}}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "GAIN" and len(words) == 7:
            numbers = [float(word) for word in words[3:]]
            gains[int(words[1])][float(words[2])] = (complex(numbers[0], numbers[1]), complex(numbers[2], numbers[3]))
        elif words[0] == "GSUB" and len(words) == 5:
            short[int(words[1])][float(words[2])] = complex(float(words[3]), float(words[4]))
        elif words[0] == "NOISE" and len(words) == 3:
            noise[int(words[1])] = float(words[2])
    for band in (0, 1):
        if len(gains[band]) != len(MAIN_HZ) or len(short[band]) != len(MAIN_HZ) or band not in noise:
            raise spice.SpiceError(f"main-path run: outputs missing in band {band}")
    return gains, short, noise


def main_parameters(gains, short, noise, band):
    freqs = sorted(gains[band])
    # the port EMF is 1 V, so the available voltage is 0.5 V
    gain_db = [20 * math.log10(abs(gains[band][freq][0]) / 0.5) for freq in freqs]
    mix, x = gains[band][NOISE_HZ]
    source = 4 * model.BOLTZMANN * model.T0 * 50.0 * abs(mix) ** 2
    return dict(freqs=freqs, gain_db=gain_db,
                g_sub=[[short[band][freq].real, short[band][freq].imag] for freq in freqs],
                nf_off_db=10 * math.log10(1 + noise[band] / source), a_emf=abs(x))


# ---------------------------------------------------------------------------
# parameters from device values
# ---------------------------------------------------------------------------

def current_source(device, r_ohm, c_filter, temp, body=True):
    """Output conductance, capacitance and current noise of a degenerated mirror output.

    The gate filter capacitor is no AC ground at GHz: the drain swing
    reaches the gate through Cgd and returns through gm as a real
    conductance, which is added here.  body is false for a PMOS whose bulk
    sits on its own source.
    """
    gm, gds = device["gm"], device["gds"]
    gmb = device["gmb"] if body else 0.0
    c_gate_drain = device["cgd"] + device["cgdol"]
    share = c_gate_drain / (c_gate_drain + device["cgs"] + device["cgsol"] + c_filter)
    g_out = gds / (1 + (gm + gmb + gds) * r_ohm) + share * gm / (1 + (gm + gmb) * r_ohm)
    c_out = c_gate_drain * (1 - share) + device["cjd"] + device["cdb"]
    noise = 4 * model.BOLTZMANN * (temp + 273.15) * (gm + r_ohm * gm ** 2) / (1 + gm * r_ohm) ** 2
    return g_out, c_out, noise


def switch_off_cap(device):
    """Open switch from its drain to ground: overlap to the gate, junction and drain to body."""
    return device["cgd"] + device["cgdol"] + device["cjd"] + device["cdb"]


def band_parameters(devices, cap_scale, res_scale, temp):
    h1, src1, snk1, h2, snk2 = (devices[name] for name in ("h1", "src1", "snk1", "h2", "snk2"))
    c_filter = CMIM_F_PER_UM2 * FILTER_UM ** 2 * cap_scale
    g_source1, c_source1, noise_source1 = current_source(src1, SIZES["rs1"] * res_scale, c_filter, temp, body=False)
    g_sink1, c_sink1, noise_sink1 = current_source(snk1, SIZES["rsn1"] * res_scale, c_filter, temp)
    g_sink2, c_sink2, noise_sink2 = current_source(snk2, SIZES["rsn2"] * res_scale, c_filter, temp)
    stage1 = dict(gm=h1["gm"], gds=h1["gds"], cgs=h1["cgs"] + h1["cgsol"], cgd=h1["cgd"] + h1["cgdol"],
                  c_drain_source=h1["cjd"] + h1["cdb"],
                  c_coupling=CMIM_F_PER_UM2 * SIZES["cc1_um"] ** 2 * cap_scale,
                  c_gate=GATE_WIRE, r_bias=R_BIAS_OHM * res_scale,
                  g_source=g_source1, c_source=c_source1, noise_source=noise_source1)
    # H2's drain is at AC ground, so its body effect acts exactly as more gds
    stage2 = dict(gm=h2["gm"], gds=h2["gds"] + h2["gmb"], cgs=h2["cgs"] + h2["cgsol"], cgd=h2["cgd"] + h2["cgdol"],
                  c_drain_source=0.0,
                  c_coupling=CMIM_F_PER_UM2 * SIZES["cc2_um"] ** 2 * cap_scale,
                  c_gate=GATE_WIRE, r_bias=R_BIAS_OHM * res_scale,
                  g_source=g_sink2, c_source=c_sink2 + h2["cjs"] + h2["csb"], noise_source=noise_sink2)
    network = dict(r1=SIZES["r1"] * res_scale, rz=SIZES["rz"] * res_scale,
                   cz=CMIM_F_PER_UM2 * SIZES["cz_um"] ** 2 * cap_scale,
                   c_node=c_sink1 + WIRE_N1 * cap_scale, g_sink=g_sink1, noise_sink=noise_sink1)
    return dict(h1=stage1, h2=stage2, n1=network)


def array_parameters(on, off, unit, fixed):
    return dict(unit=unit, r_on=1 / on["gds"], c_off=switch_off_cap(off), fixed=fixed)


def corner_table(values, probes, main, temp):
    """Parameter table of one corner, in the layout of model.PARAMETERS."""
    cap_scale = probes["unit"] / (CMIM_F_PER_UM2 * SIZES["c1u_um"] ** 2)
    res_scale = probes["r1"] / SIZES["r1"]
    unit2 = CMIM_F_PER_UM2 * SIZES["c2u_um"] ** 2 * cap_scale
    table = {"temp": temp,
             "c1": array_parameters(values[0]["on1"], values[0]["off1"], probes["unit"], 0.0),
             "c2": array_parameters(values[0]["on2"], values[0]["off2"], unit2,
                                    CMIM_F_PER_UM2 * SIZES["c2fix_um"] ** 2 * cap_scale),
             "bands": {}}
    for band in (0, 1):
        table["bands"][band] = band_parameters(values[band], cap_scale, res_scale, temp)
        table["bands"][band]["main"] = main[band]
    return table


def corner_model(table, name="fit"):
    """model.Corner from a parameter table, as model.load builds it."""
    bands = {}
    for band, entry in table["bands"].items():
        main = dict(entry["main"])
        main["freqs"] = tuple(main["freqs"])
        main["gain_db"] = tuple(main["gain_db"])
        main["g_sub"] = tuple(complex(re, im) for re, im in main["g_sub"])
        bands[int(band)] = model.Band(h1=model.Stage(**entry["h1"]), h2=model.Stage(**entry["h2"]),
                                      n1=model.Network(**entry["n1"]), main=model.MainPath(**main))
    return model.Corner(name=name, temp=table["temp"], c1=model.Array(**table["c1"]),
                        c2=model.Array(**table["c2"]), bands=bands)


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def errors(corner, gains, where):
    """dB and degree error of the model's H path against the transistors at each point."""
    rows = []
    for band, h1, h2, freq in where:
        simulated = gains[(band, h1, h2, freq)]
        modelled = complex(model.h_path(freq, h1, h2, corner, band))
        ratio = modelled / simulated
        rows.append(dict(band=band, h1=h1, h2=h2, freq=freq,
                         err_db=20 * math.log10(abs(ratio)), err_deg=math.degrees(math.atan2(ratio.imag, ratio.real))))
    return rows


def fit_single_bit(table, gains, max_evaluations=200):
    """Open-switch capacitance of both arrays from the H-path gain at single-bit codes.

    The open switch's device values put too much capacitance on S1, so the
    model read 1.2 dB high at C1 code 0 (tt).  c_off of each array is
    therefore fitted as a scale on its device value, on single-bit pairs
    alone.
    """
    fit_points = points(fit_pairs())
    start = (table["c1"]["c_off"], table["c2"]["c_off"])

    def scaled(scale):
        trial = copy.deepcopy(table)
        trial["c1"]["c_off"] = start[0] * scale[0]
        trial["c2"]["c_off"] = start[1] * scale[1]
        return trial

    def residual(scale):
        corner = corner_model(scaled(scale))
        logs = [np.log(complex(model.h_path(freq, h1, h2, corner, band)) / gains[(band, h1, h2, freq)])
                for band, h1, h2, freq in fit_points]
        return np.concatenate([np.real(logs), np.imag(logs)])

    result = least_squares(residual, [1.0, 1.0], bounds=(0.2, 3.0), max_nfev=max_evaluations)
    if not result.success:
        raise spice.SpiceError(f"single-bit fit did not converge: {result.message}")
    return scaled(result.x)


# ---------------------------------------------------------------------------
# fit of one corner
# ---------------------------------------------------------------------------

def fit_corner(env, extra_pairs=()):
    """Fit the model at the run's corner and sample from block runs.

    Returns the parameter table and the block gains, which hold the fit's
    single-bit pairs and any extra pairs asked for.
    """
    vdd = env["vdd"]
    pairs = list(dict.fromkeys(fit_pairs() + list(extra_pairs)))
    text = run("model_block", block_deck(vdd, pairs), env)
    values, probes, gains = parse_block(text, pairs)
    text = run("model_main", main_deck(vdd), env)
    main_gains, short, noise = parse_main(text)
    main_path = {band: main_parameters(main_gains, short, noise, band) for band in (0, 1)}
    table = corner_table(values, probes, main_path, env["temp"])
    return fit_single_bit(table, gains), gains

