# ==========================================================================
# fixture.py   common testbench fixture for the command benches
# ==========================================================================
BITS = 5
CODE_RESISTANCE = "1k"


def code_bits(code):
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} outside 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def frequency_label(f1_hz):
    """Name part for a frequency, 0.5 GHz as 0g5."""
    return f"{f1_hz / 1e9:.1f}".replace(".", "g")


def levels(h1, h2, enable=None, band=None):
    """Logic level of each control pin: hr_en and the band state's two bits where given, then the code bits."""
    found = {}
    if enable is not None:
        found["hr_en"] = enable
    if band is not None:
        if not 0 <= band < 4:
            raise ValueError(f"band state {band} outside 0 to 3")
        found["hr_band0"] = band & 1
        found["hr_band1"] = band >> 1
    for bit, value in enumerate(code_bits(h1)):
        found[f"h1_b{bit}"] = value
    for bit, value in enumerate(code_bits(h2)):
        found[f"h2_b{bit}"] = value
    return found


def alter_lines(vdd, h1, h2, enable=None, band=None):
    """Control-block lines that set the control sources of the fixture."""
    return [f"alter v{pin} dc = {vdd * value:g}" for pin, value in levels(h1, h2, enable, band).items()]


def controls(vdd, h1, h2, enable, band):
    """Sources for hr_en, the band bits and the code bits, each through 1 kohm."""
    lines = []
    for pin, value in levels(h1, h2, enable, band).items():
        lines.append(f"V{pin} drv_{pin} 0 {vdd * value:g}")
        lines.append(f"R{pin} drv_{pin} {pin} {CODE_RESISTANCE}")
    return "\n".join(lines)


def fixture(vdd, h1=0, h2=0, enable=1, band=0, rf_source="Vs src 0 dc 0 ac 1", supply_source=None):
    """Supply, 50 ohm port, DC block, pad, goshrx_top and the mixer load.

    rf_source is the whole source line (or lines) from node src to ground.
    """
    supply_source = supply_source or f"dc {vdd:g}"
    pins = " ".join([f"h1_b{bit}" for bit in range(BITS)] + [f"h2_b{bit}" for bit in range(BITS)])
    return f"""
* supply through board and bond wire
Vsup  vsup  0     {supply_source}
Rsup  vsup  vsupl 0.5
Lsup  vsupl vdd   1n

* 50 ohm port, DC block and pad
{rf_source}
Rs    src   port  50 noisy=0
Cblk  port  rfin  10n
XCpad rfin  0     cparasitic c=100f

Xdut  rfin out vdd 0 hr_en hr_band0 hr_band1 {pins} goshrx_top
Xload out  mix 0 mixer_load

* enables and codes
{controls(vdd, h1, h2, enable, band)}
"""


def reference_check():
    """Control-block lines that stop a run whose reference is not running."""
    return """
let ref_n = v(xdut.xcore.ibn_lna)
let ref_p = v(vdd) - v(xdut.xcore.ibp_lna)
if ref_n < 0.25 | ref_p < 0.25
  echo "reference not running"
  quit 1
end
"""
