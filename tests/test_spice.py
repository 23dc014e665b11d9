# ==========================================================================
# test_spice.py   unit tests of the nodeset reader
# ==========================================================================
import pytest

from goshrx import spice

PRINT = """vdd = 1.2000000000e+00
xdut.xcore.n1 = 3.0260000000e-01
n.xdut.xcore.xhpf1.xmh1.nsg13_lv_pmos#gp = 5.1000000000e-01
vsup#branch = -7.3259501370e-03
drv_h1_b0 = 1.2000000000e+00
h1_b0 = 1.2000000000e+00
hr_band1 = 0.0000000000e+00
hr_en = 1.2000000000e+00
"""


def test_nodeset_keeps_circuit_nodes():
    lines = spice.nodeset_from_print(PRINT).splitlines()
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(xdut.xcore.n1)=0.3026"]


def test_nodeset_leaves_driven_pins_free():
    text = spice.nodeset_from_print(PRINT)
    for pin in ("drv_h1_b0", "v(h1_b0)", "hr_band1", "hr_en", "#"):
        assert pin not in text


@pytest.mark.parametrize("text", ["", "vsup#branch = 1e-3\n", "h2_b4 = 0\n"])
def test_nodeset_without_nodes_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.nodeset_from_print(text)


def test_nodeset_garbled_value_fails():
    with pytest.raises(spice.SpiceError):
        spice.nodeset_from_print("xdut.x = 0.5.1\n")


NOISE = """onoise_spectrum = 2.0000000000e-09
onoise_n.xdut.xcore.xhpf1.x12.nsg13_lv_nmos = 1.0000000000e-09
onoise_n.xdut.xcore.xsub.xrng.nr1 = 1.0000000000e-09
onoise_total = 3.0e-05
"""


def test_noise_adds_in_power(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(NOISE)
    total, devices = spice.read_noise(path)
    assert total == pytest.approx(4e-18)
    assert sorted(devices) == ["n.xdut.xcore.xhpf1.x12.nsg13_lv_nmos", "n.xdut.xcore.xsub.xrng.nr1"]
    assert sum(devices.values()) == pytest.approx(2e-18)


@pytest.mark.parametrize("text", [None, "onoise_n.x.nr1 = 1e-9\n"])
def test_noise_without_total_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_noise(path)
