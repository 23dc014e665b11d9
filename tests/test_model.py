# ==========================================================================
# test_model.py   model fit on cases with known answers
# ==========================================================================
import copy

import pytest

from goshrx import model, modelfit
from goshrx.spice import SpiceError


def device(**values):
    base = dict(gm=0.0, gds=0.0, gmb=0.0, cgs=0.0, cgd=0.0, cgsol=0.0, cgdol=0.0, cjd=0.0, cjs=0.0, cdb=0.0, csb=0.0)
    base.update(values)
    return base


def synthetic_gains(table, pairs):
    corner = modelfit.corner_model(table)
    return {(band, h1, h2, freq): complex(model.h_path(freq, h1, h2, corner, band))
            for band in (0, 1) for h1, h2 in pairs for freq in modelfit.BAND_HZ[band]}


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


# single-bit fit

@pytest.mark.parametrize("scale1, scale2", [(0.7, 1.1), (1.1, 0.7)])
def test_fit_recovers_open_switch_capacitance(scale1, scale2):
    truth = copy.deepcopy(model.PARAMETERS["tt"])
    truth["c1"]["c_off"] *= scale1
    truth["c2"]["c_off"] *= scale2
    gains = synthetic_gains(truth, modelfit.fit_pairs())
    fitted = modelfit.fit_single_bit(model.PARAMETERS["tt"], gains)
    assert fitted["c1"]["c_off"] == pytest.approx(truth["c1"]["c_off"], rel=1e-4)
    assert fitted["c2"]["c_off"] == pytest.approx(truth["c2"]["c_off"], rel=1e-4)


def test_agreement_error_sign_and_size():
    table = model.PARAMETERS["tt"]
    points = [(0, 0, 16, 1.5e9)]
    gains = {point: value * 2 for point, value in synthetic_gains(table, [(0, 16)]).items() if point in points}
    row = modelfit.errors(modelfit.corner_model(table), gains, points)[0]
    assert row["err_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert row["err_deg"] == pytest.approx(0.0, abs=1e-9)


# ngspice output

def test_block_output_missing_point_fails():
    pairs = [(0, 16)]
    lines = [f"OP {band} {label} {value} 1e-3" for band in (0, 1) for label in modelfit.DEVICES
             for value in modelfit.DEVICE_VALUES]
    lines += ["PROBE unit 6e-14", "PROBE r1 820"]
    lines += ["AC 0 0 16 1.5e+09 0.005 0.003", "AC 1 0 16 3e+09 0.005 0.003"]
    with pytest.raises(SpiceError, match="AC points missing"):
        modelfit.parse_block("\n".join(lines), pairs)
    lines.append("AC 1 0 16 4.8e+09 0.005 0.003")
    modelfit.parse_block("\n".join(lines), pairs)


def test_block_output_garbled_fails():
    with pytest.raises((SpiceError, ValueError)):
        modelfit.parse_block("OP 0 h1 gm nonsense\n", [(0, 16)])
