# ==========================================================================
# test_measure.py   measurement code on cases with known answers
# ==========================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from goshrx import measure
from goshrx.spice import SpiceError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# rejection

def test_rejection_known_answer():
    freqs, values = read_wrdata(CASES / "ac_rejection_20db.txt", 1)
    assert measure.rejection_from_sweep(freqs, values[:, 0], 0.5e9) == pytest.approx(20.0, abs=1e-6)


def test_rejection_catches_factor_of_two():
    freqs, values = read_wrdata(CASES / "ac_rejection_20db.txt", 1)
    gains = values[:, 0].copy()
    gains[3] *= 2
    assert measure.rejection_from_sweep(freqs, gains, 0.5e9) == pytest.approx(20.0 - 20 * math.log10(2), abs=1e-6)


def test_rejection_swapped_tones_changes_sign():
    assert measure.rejection_db(0.4, 4.0) == pytest.approx(-20.0)
    assert measure.rejection_db(4.0, 0.4) == pytest.approx(20.0)


def test_rejection_needs_both_frequencies():
    freqs, values = read_wrdata(CASES / "ac_rejection_20db.txt", 1)
    with pytest.raises(measure.MeasureError):
        measure.rejection_from_sweep(freqs, values[:, 0], 1.0e9)


def test_rejection_refuses_zero_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(float("nan"), 1.0)


# noise figure

def test_noise_figure_equal_source_is_3db():
    _, values = read_wrdata(CASES / "noise_equal_source.txt", 2)
    noise, gain = values[1, 0], values[1, 1]
    assert measure.noise_figure_db(noise, gain) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_catches_factor_of_two_in_gain():
    _, values = read_wrdata(CASES / "noise_equal_source.txt", 2)
    noise, gain = values[1, 0], values[1, 1]
    assert measure.noise_figure_db(noise, 2 * gain) == pytest.approx(10 * math.log10(1.25), abs=1e-9)


def test_noise_figure_refuses_negative_density():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(-1e-18, 5.0)


# supply gain

def test_supply_gain_peak_in_band_only():
    freqs, values = read_wrdata(CASES / "psrr_peak_50mhz.txt", 1)
    assert measure.supply_gain_db(freqs, values[:, 0]) == pytest.approx(20 * math.log10(0.5))


def test_supply_gain_refuses_short_sweep():
    freqs, values = read_wrdata(CASES / "psrr_peak_50mhz.txt", 1)
    with pytest.raises(measure.MeasureError):
        measure.supply_gain_db(freqs[2:], values[2:, 0])


# worst-case pick

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_min_in_both_orders(order):
    values = {"a": 12.0, "b": 17.0}
    labelled = {key: values[key] for key in order}
    assert measure.worst(labelled, "min") == ("a", 12.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_max_in_both_orders(order):
    values = {"a": -9.0, "b": -12.5}
    labelled = {key: values[key] for key in order}
    assert measure.worst(labelled, "max") == ("a", -9.0)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": 1.0, "b": float("nan")}, "min")
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "min")


# transient tones

def test_tone_amplitudes_known():
    time, values = read_wrdata(CASES / "tran_two_tone.txt", 1)
    signal = values[:, 0]
    assert measure.tone_amplitude(time, signal, 1e9) == pytest.approx(0.3, rel=2e-3)
    assert measure.tone_amplitude(time, signal, 3e9) == pytest.approx(0.03, rel=2e-2)


def test_tone_rejection_swapped_order():
    time, values = read_wrdata(CASES / "tran_two_tone.txt", 1)
    wanted = measure.tone_amplitude(time, values[:, 0], 1e9)
    blocker = measure.tone_amplitude(time, values[:, 0], 3e9)
    assert measure.rejection_db(wanted, blocker) == pytest.approx(20.0, abs=0.2)
    assert measure.rejection_db(blocker, wanted) == pytest.approx(-20.0, abs=0.2)


def test_tone_refuses_short_record():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1e9 * time), 1e9)


# ngspice output

def test_missing_output_fails():
    with pytest.raises(SpiceError, match="no ngspice output"):
        read_wrdata(CASES / "absent.txt", 1)


def test_empty_output_fails():
    with pytest.raises(SpiceError, match="empty"):
        read_wrdata(CASES / "empty.txt", 1)


def test_garbled_output_fails():
    with pytest.raises(SpiceError, match="garbled"):
        read_wrdata(CASES / "garbled.txt", 1)


def test_wrong_vector_count_fails():
    with pytest.raises(SpiceError, match="columns"):
        read_wrdata(CASES / "ac_rejection_20db.txt", 2)
