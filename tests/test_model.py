# ==========================================================================
# test_model.py   model fit on cases with known answers
# ==========================================================================
import copy
import math

import numpy as np
import pytest

from goshrx import model, modelfit
from goshrx.spice import SpiceError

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


def synthetic(truth, pairs):
    """H path of a parameter table on the in-place grid, keyed as the in-place run keys it."""
    corner = modelfit.corner_model(truth)
    freqs = modelfit.sweep_freqs(modelfit.H_SWEEP)
    measured = {}
    for band in (0, 1):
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
    free[modelfit.FREE.index("c_s1")] = 0.3
    truth = modelfit.apply(base, free)
    pairs = {band: modelfit.fit_pairs(band) for band in (0, 1)}
    fitted, found = modelfit.fit_inplace(base, synthetic(truth, pairs), pairs)
    assert found["gm1_0"] == pytest.approx(gm1, abs=0.01)
    assert found["bit2_3"] == pytest.approx(bit2, abs=0.01)
    rows = modelfit.errors(modelfit.corner_model(fitted), synthetic(truth, {0: [(7, 16)], 1: [(16, 23)]}),
                           [(0, 7, 16, 1.5e9), (1, 16, 23, 3.0e9)])
    assert max(abs(row["err_db"]) for row in rows) < 0.05


def test_agreement_error_sign_and_size():
    base = table()
    freqs, measured = synthetic(base, {0: [(0, 16)], 1: []})
    doubled = (freqs, {key: value * 2 for key, value in measured.items()})
    row = modelfit.errors(modelfit.corner_model(base), doubled, [(0, 0, 16, 1.5e9)])[0]
    assert row["err_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert row["err_deg"] == pytest.approx(0.0, abs=1e-9)


def test_agreement_off_grid_fails():
    base = table()
    data = synthetic(base, {0: [(0, 16)], 1: []})
    with pytest.raises(SpiceError, match="no in-place point"):
        modelfit.errors(modelfit.corner_model(base), data, [(0, 0, 16, 1.55e9)])


# ngspice output

def block_lines(labels, fixed_count):
    lines = [f"OP {band} {label} {value} 1e-3" for band in (0, 1) for label in labels
             for value in modelfit.DEVICE_VALUES]
    keys = [key for key, _, _ in modelfit.PASSIVES] + ["unit1", "unit2"] + [f"fix2_{i}" for i in range(fixed_count)]
    for key in keys:
        if key.startswith("r"):
            lines.append(f"PROBE {key} -1e-3 0")
        else:
            lines.append(f"PROBE {key} 0 -{2 * math.pi * modelfit.PROBE_HZ * 1e-13:.6e}")
    return lines


def test_block_output_reads_probes():
    labels = ["h1", "h2"]
    values, probes = modelfit.parse_block("\n".join(block_lines(labels, 1)), labels, 1)
    assert probes["r1"] == pytest.approx(1000.0)
    assert probes["cc1"] == pytest.approx(1e-13)
    assert values[1]["h2"]["gm"] == pytest.approx(1e-3)


def test_block_output_missing_probe_fails():
    labels = ["h1"]
    lines = [line for line in block_lines(labels, 1) if not line.startswith("PROBE rz ")]
    with pytest.raises(SpiceError, match="rz"):
        modelfit.parse_block("\n".join(lines), labels, 1)


def test_block_output_garbled_fails():
    with pytest.raises((SpiceError, ValueError)):
        modelfit.parse_block("OP 0 h1 gm nonsense\n", ["h1"], 0)


# array steps

def test_binary_array_has_no_step_error():
    assert modelfit.step_error([1.0, 2.0, 4.0, 8.0, 16.0]) == pytest.approx(0.0, abs=1e-12)


def test_missing_unit_of_the_top_bit_is_one_lsb():
    assert modelfit.step_error([1.0, 2.0, 4.0, 8.0, 15.0]) == pytest.approx(1.0, abs=1e-12)
