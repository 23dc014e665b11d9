# ==========================================================================
# test_model.py   model fit on cases with known answers
# ==========================================================================
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from goshrx import model, model_table, modelfit
from goshrx.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import fit_model  # noqa: E402

CELL = """* test cell
.subckt tiny a s vss b0 b1 b2 b3 b4
XCC  a  s  cap_cmim w=10u l=10u      $ coupling
{units}
.ends tiny
"""


def device(**values):
    base = dict(gm=0.0, gds=0.0, gmb=0.0, cgs=0.0, cgd=0.0, cgsol=0.0, cgdol=0.0, cjd=0.0, cjs=0.0, cdb=0.0,
                csb=0.0, vdss=0.0)
    base.update(values)
    return base


def units(skip=None):
    lines = []
    for bit in range(5):
        for unit in range(2 ** bit):
            if (bit, unit) == skip:
                continue
            lines.append(f"XC_{bit}_{unit} s u{bit}_{unit} cap_cmim w=5u l=5u")
            lines.append(f"XS_{bit}_{unit} u{bit}_{unit} b{bit} vss vss sg13_lv_nmos w=8u l=0.13u ng=4")
    return "\n".join(lines)


def table():
    return copy.deepcopy(model.PARAMETERS["tt"])


def grounded_table():
    """The typical table with OUT held at AC ground."""
    base = table()
    for entry in base["bands"].values():
        entry["main"].pop("y_out", None)
        entry["main"].pop("idle_gain", None)
    return base


def loaded_table(y_out=(0.010, 0.002)):
    """The typical table with a flat OUT load and an idle gain of one in every state."""
    base = grounded_table()
    for entry in base["bands"].values():
        main = entry["main"]
        main["y_out"] = [list(y_out)] * len(main["freqs"])
        main["idle_gain"] = [[1.0, 0.0]] * len(main["freqs"])
    return base


def synthetic(truth, pairs):
    """H path of a parameter table on the in-place grid, keyed as the in-place run keys it."""
    corner = modelfit.corner_model(truth)
    freqs = modelfit.sweep_freqs(modelfit.H_SWEEP)
    measured = {}
    for band in pairs:
        for h1, h2 in pairs[band]:
            measured[(band, h1, h2)] = np.array([complex(model.h_path(freq, h1, h2, corner, band)) for freq in freqs])
    return freqs, measured


# cell reader

def test_reader_finds_binary_array(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(CELL.format(units=units()))
    ports, instances = modelfit.read_cell(path, "tiny")
    assert ports == ["a", "s", "vss", "b0", "b1", "b2", "b3", "b4"]
    assert instances["xcc"][1] == "cap_cmim"
    assert modelfit.number(instances["xcc"][3]["w"]) == pytest.approx(10e-6)
    found = modelfit.arrays(instances, "s", "b")
    assert [len(found[bit]) for bit in range(5)] == [1, 2, 4, 8, 16]


def test_reader_counts_a_missing_unit(tmp_path):
    # the array step row judges a short bit, so the reader reports what is drawn
    path = tmp_path / "tiny.spice"
    path.write_text(CELL.format(units=units(skip=(3, 5))))
    _, instances = modelfit.read_cell(path, "tiny")
    found = modelfit.arrays(instances, "s", "b")
    assert [len(found[bit]) for bit in range(5)] == [1, 2, 4, 7, 16]


def test_reader_missing_cell_fails(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(CELL.format(units=units()))
    with pytest.raises(SpiceError, match="no subcircuit"):
        modelfit.read_cell(path, "other")


def test_number_scales():
    assert modelfit.number("4.7k") == pytest.approx(4700.0)
    assert modelfit.number("12f") == pytest.approx(12e-15)
    assert modelfit.number("1meg") == pytest.approx(1e6)
    with pytest.raises(SpiceError):
        modelfit.number("w")


def test_project_cells_read():
    read = modelfit.cells()
    paths, array1, array2 = modelfit.devices(read)
    assert paths["h1"].startswith("n.xhpf1.") and paths["h2"].startswith("n.xhpf2.")
    assert sum(len(units) for units in array1.values()) == 31
    assert sum(len(units) for units in array2.values()) == 31


# array steps

def test_bit_scale_moves_only_its_bit():
    array = model.Array(unit=100e-15, r_on=0.0, c_off=0.0, fixed=0.0, bits=(1.0, 1.0, 1.5, 1.0, 1.0))
    assert array.capacitance(4) == pytest.approx(600e-15, rel=1e-6)
    assert array.capacitance(3) == pytest.approx(300e-15, rel=1e-6)
    assert array.capacitance(7) == pytest.approx(900e-15, rel=1e-6)


# current source

def test_current_source_gate_feedback():
    mirror = device(gm=10e-3, gds=1e-3, cgdol=100e-15, cjd=5e-15)
    g_out, c_out, _ = modelfit.current_source(mirror, 0.0, 900e-15, 27.0)
    assert g_out == pytest.approx(2e-3)
    assert c_out == pytest.approx(95e-15)


def test_current_source_degeneration_and_body():
    mirror = device(gm=10e-3, gds=1e-3, gmb=2e-3)
    with_body, _, _ = modelfit.current_source(mirror, 100.0, 1e-12, 27.0)
    without, _, _ = modelfit.current_source(mirror, 100.0, 1e-12, 27.0, body=False)
    assert with_body == pytest.approx(1e-3 / 2.3)
    assert without == pytest.approx(1e-3 / 2.1)


# in-place fit

@pytest.mark.parametrize("gm1, bit2", [(0.1, -0.08), (-0.1, 0.08)])
def test_fit_recovers_known_parameters(gm1, bit2):
    base = table()
    free = np.zeros(len(modelfit.FREE))
    free[modelfit.FREE.index("gm1_0")] = gm1
    free[modelfit.FREE.index("bit2_3")] = bit2
    free[modelfit.FREE.index("c_s1_0")] = 0.3
    truth = modelfit.apply(base, free)
    pairs = {band: modelfit.fit_pairs(band) for band in modelfit.STATES}
    fitted, found = modelfit.fit_inplace(base, synthetic(truth, pairs), pairs)
    assert found["gm1_0"] == pytest.approx(gm1, abs=0.01)
    assert found["bit2_3"] == pytest.approx(bit2, abs=0.01)
    rows = modelfit.errors(modelfit.corner_model(fitted), synthetic(truth, {0: [(7, 16)], 3: [(16, 23)]}),
                           [(0, 7, 16, 1.5e9), (3, 16, 23, 4.8e9)])
    assert max(abs(row["err_db"]) for row in rows) < 0.05


def test_agreement_error_sign_and_size():
    base = table()
    freqs, measured = synthetic(base, {0: [(0, 16)]})
    doubled = (freqs, {key: value * 2 for key, value in measured.items()})
    row = modelfit.errors(modelfit.corner_model(base), doubled, [(0, 0, 16, 1.5e9)])[0]
    assert row["err_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert row["err_deg"] == pytest.approx(0.0, abs=1e-9)


def test_agreement_off_grid_fails():
    base = table()
    data = synthetic(base, {0: [(0, 16)]})
    with pytest.raises(SpiceError, match="no in-place point"):
        modelfit.errors(modelfit.corner_model(base), data, [(0, 0, 16, 1.55e9)])


# OUT's load

def test_stiff_out_load_gives_the_short_circuit_model():
    corner = modelfit.corner_model(loaded_table(y_out=(1e4, 0.0)))
    short = modelfit.corner_model(grounded_table())
    codes = np.arange(0, 32, 5)
    for freq, band in ((0.5e9, 0), (4.8e9, 3)):
        loaded = model.ratio(freq, codes, codes[::-1], corner, band)
        grounded = model.ratio(freq, codes, codes[::-1], short, band)
        assert np.allclose(loaded, grounded, rtol=1e-4)


def test_idle_voltage_sees_the_drain_admittance():
    corner = modelfit.corner_model(loaded_table())
    freq, band = 1.6e9, 3
    load = complex(model.y_out(freq, corner, band))
    idle = complex(model.out_voltage(freq, 16, 16, corner, band, gate_grounded=True))
    drain = complex(model.drain_admittance(freq, 16, 16, corner, band))
    assert idle == pytest.approx(-complex(model.g_sub(freq, corner, band)) / (load + drain), rel=1e-9)


def test_out_load_moves_the_gain_with_c2():
    # H2's drain admittance moves with C2, so the loaded gain does too
    loaded = modelfit.corner_model(loaded_table())
    short = modelfit.corner_model(grounded_table())
    codes = np.arange(32)
    shift = (np.abs(model.ratio(1.6e9, 16, codes, loaded, 3))
             / np.abs(model.ratio(1.6e9, 16, codes, short, 3)))
    assert np.ptp(20 * np.log10(shift)) > 0.05


def test_fit_matches_the_loaded_gain():
    base = loaded_table()
    free = np.zeros(len(modelfit.FREE))
    free[modelfit.FREE.index("gm2_3")] = 0.1
    truth = modelfit.apply(base, free)
    truth_corner = modelfit.corner_model(truth)
    pairs = {band: modelfit.fit_pairs(band) for band in modelfit.STATES}
    loads = {}
    for band in modelfit.STATES:
        freqs = modelfit.row_freqs(band)
        total = np.array([complex(model.y_out(freq, truth_corner, band)
                                  + model.drain_admittance(freq, 16, 16, truth_corner, band)) for freq in freqs])
        load = dict(freqs=freqs, pair=modelfit.LOADED_PAIRS[band], total=total)
        load["target"] = modelfit.loaded_ratio(truth_corner, band, load)
        loads[band] = load
    assert max(abs(row["err_db"]) for row in modelfit.loaded_errors(truth_corner, loads)) < 1e-9
    fitted, found = modelfit.fit_inplace(base, synthetic(truth, pairs), pairs, loads=loads)
    assert found["gm2_3"] == pytest.approx(0.1, abs=0.01)
    assert max(abs(row["err_db"]) for row in modelfit.loaded_errors(modelfit.corner_model(fitted), loads)) < 0.02


# generated table

def test_table_is_as_the_generator_writes_it():
    path = ROOT / "goshrx" / "model_table.py"
    assert fit_model.render(model_table.PARAMETERS) == path.read_text()


# ngspice output

LAYOUT = dict(fixed_count=1, groups=[], parts={"s1_bl1": ["s1_bl1_0", "s1_bl1_1"]})


def block_lines(labels, layout):
    lines = [f"OP {band} {label} {value} 1e-3" for band in modelfit.STATES for label in labels
             for value in modelfit.DEVICE_VALUES]
    keys = ([key for key, _, _ in modelfit.PASSIVES] + ["unit1", "unit2"]
            + [f"fix2_{i}" for i in range(layout["fixed_count"])] + [p for ps in layout["parts"].values() for p in ps])
    for key in keys:
        if key.startswith("r"):
            lines.append(f"PROBE {key} -1e-3 0")
        else:
            lines.append(f"PROBE {key} 0 -{2 * math.pi * modelfit.PROBE_HZ * 1e-13:.6e}")
    return lines


def test_block_output_reads_probes():
    labels = ["h1", "h2"]
    values, probes = modelfit.parse_block("\n".join(block_lines(labels, LAYOUT)), labels, LAYOUT)
    assert probes["r1"] == pytest.approx(1000.0)
    assert probes["cc1"] == pytest.approx(1e-13)
    assert probes["s1_bl1_1"] == pytest.approx(1e-13)
    assert values[3]["h2"]["gm"] == pytest.approx(1e-3)


def test_block_output_missing_probe_fails():
    labels = ["h1"]
    lines = [line for line in block_lines(labels, LAYOUT) if not line.startswith("PROBE rz ")]
    with pytest.raises(SpiceError, match="rz"):
        modelfit.parse_block("\n".join(lines), labels, LAYOUT)


def test_block_output_missing_state_fails():
    labels = ["h1"]
    lines = [line for line in block_lines(labels, LAYOUT) if not line.startswith("OP 2 ")]
    with pytest.raises(SpiceError, match="band state 2"):
        modelfit.parse_block("\n".join(lines), labels, LAYOUT)


def test_block_output_garbled_fails():
    with pytest.raises((SpiceError, ValueError)):
        modelfit.parse_block("OP 0 h1 gm nonsense\n", ["h1"], LAYOUT)


# band-state parts

SWITCHED_CELL = """* test cell
.subckt tiny s n vss bl1 bl3 bh1
XCA  s  a0 cap_cmim w=5u l=5u
XSA  a0 bl1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XCB  s  a1 cap_cmim w=5u l=5u
XSB  a1 bl3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XRL  n  r0 vss rppd w=2u l=10u
XSR  r0 bh1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XCU  s  a2 cap_cmim w=5u l=5u
XSU  a2 h1_b0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends tiny
"""


def test_reader_finds_band_state_parts(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(SWITCHED_CELL)
    _, instances = modelfit.read_cell(path, "tiny")
    caps = modelfit.switched(instances, "s", modelfit.LOW_LINES)
    assert caps == {"bl1": [("xca", "xsa")], "bl3": [("xcb", "xsb")]}
    legs = modelfit.switched(instances, "n", modelfit.HIGH_LINES, device="rppd")
    assert legs == {"bh1": [("xrl", "xsr")]}


def test_line_levels_are_thermometer():
    assert modelfit.line_levels(1.2, 0) == {"bl1": 1.2, "bl2": 1.2, "bl3": 1.2, "bh1": 0.0, "bh3": 0.0}
    assert modelfit.line_levels(1.2, 2) == {"bl1": 0.0, "bl2": 0.0, "bl3": 1.2, "bh1": 1.2, "bh3": 0.0}
    assert modelfit.line_levels(1.2, 3) == {"bl1": 0.0, "bl2": 0.0, "bl3": 0.0, "bh1": 1.2, "bh3": 1.2}


def test_switched_capacitance_and_r1_by_state():
    groups = [("s1_bl2", "goshrx_hpf1", "s1", "bl2", []), ("n1_bh1", "goshrx_hpf1", "n1", "bh1", [])]
    parts = {"s1_bl2": ["s1_bl2_0", "s1_bl2_1"], "n1_bh1": ["n1_bh1_0"]}
    probes = {"s1_bl2_0": 100e-15, "s1_bl2_1": 100e-15, "n1_bh1_0": 900.0, "r1": 1000.0}
    switch = device(cjd=50e-15, cdb=50e-15, gds=0.01)
    values = {band: {"sw_s1_bl2": switch, "sw_n1_bh1": switch} for band in modelfit.STATES}
    # closed below state 2, each capacitor in series with its open switch from there on
    assert modelfit.switched_capacitance(groups, parts, values, probes, "s1", 1) == pytest.approx(200e-15)
    assert modelfit.switched_capacitance(groups, parts, values, probes, "s1", 2) == pytest.approx(100e-15)
    assert modelfit.switched_capacitance(groups, parts, values, probes, "s2", 0) == 0.0
    # the leg and its 100 ohm switch beside R1 from state 1 on
    assert modelfit.switched_r1(groups, parts, values, probes, 0) == pytest.approx(1000.0)
    assert modelfit.switched_r1(groups, parts, values, probes, 1) == pytest.approx(500.0)
    # the open leg's switch junction at N1 in state 0 only
    assert modelfit.switched_capacitance(groups, parts, values, probes, "n1", 0) == pytest.approx(100e-15)
    assert modelfit.switched_capacitance(groups, parts, values, probes, "n1", 1) == 0.0


def test_saturation_margins_take_the_worst_state():
    values = {band: {label: device(vds=0.3 - 0.01 * band, vdss=-0.1) for label in modelfit.MARGIN_DEVICES}
              for band in modelfit.STATES}
    margins = modelfit.saturation_margins(values)
    assert margins["snk1"] == pytest.approx(0.17)


# array steps

def test_binary_array_has_no_step_error():
    assert modelfit.step_error([1.0, 2.0, 4.0, 8.0, 16.0]) == pytest.approx(0.0, abs=1e-12)


def test_missing_unit_of_the_top_bit_is_one_lsb():
    assert modelfit.step_error([1.0, 2.0, 4.0, 8.0, 15.0]) == pytest.approx(1.0, abs=1e-12)
