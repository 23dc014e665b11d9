# ==========================================================================
# test_reader.py   unit tests of the search bench's detector reading
# ==========================================================================
import pytest

from goshrx import reader, spice


def reply(*lines):
    return [line + "\n" for line in lines]


def test_reading_known_answer():
    text = reply("ngspice 14 -> print reading", "reading = 1.4148252924e+00")
    assert reader.parse_gain(text) == pytest.approx(1.4148252924)


def test_counts_linear_in_power():
    # a gain of 0.5 is a quarter of the unit-gain reading, not a half
    assert reader.counts(1.0) == reader.UNIT_GAIN_READING
    assert reader.counts(0.5) == reader.UNIT_GAIN_READING // 4


def test_counts_saturate():
    assert reader.counts(100.0) == reader.FULL_SCALE


@pytest.mark.parametrize("text", [
    reply("ngspice 14 -> print reading"),
    reply("reading = 1.0", "reading = 2.0"),
    reply("reading = nan"),
    reply("reading = -0.5"),
    reply("reading = 1.2.3"),
])
def test_missing_or_garbled_reading_fails(text):
    with pytest.raises(spice.SpiceError):
        reader.parse_gain(text)
