# ==========================================================================
# function.py   two-tone transient at the trimmed code
# ==========================================================================
import sys

import numpy as np

from goshrx import closedloop, measure, model, spice, trimsearch
from goshrx.fixture import fixture

WANTED_HZ = 1.0e9
BLOCKER_HZ = 3.0e9
TONE_EMF = 0.01
STEP = 5e-12
SETTLE = 10e-9
RECORD = 20e-9
BAND = model.band_for(WANTED_HZ)

# power-up record
RAMP = 1e-6
BIAS_WAIT = 20e-6
RIPPLE_CLOCK_HZ = 77e6
RIPPLE_PEAK = 4e-3
RIPPLE_EDGE = 0.5e-9
RIPPLE_SEED = 1
POWER_UP_MAX_STEP = 2e-9


def tone_source(start, stop, full):
    """Both tones from the port's EMF.

    Without power-up the maximum step is STEP throughout, and the tones are
    two sine sources in series.  After power-up, which runs with a longer
    maximum step, they are one PWL sampled every STEP, whose corners hold the
    step at STEP while the tones are on.  Its time stamps count from zero and
    the source is delayed by td, because stamps written from 21 us on would
    resolve only 10 ps against the 5 ps sample.
    """
    if not full:
        return (f"Vs  src  tone 0 sin(0 {TONE_EMF:g} {WANTED_HZ:g})\n"
                f"Vs3 tone 0    0 sin(0 {TONE_EMF:g} {BLOCKER_HZ:g})")
    times = np.arange(0.0, stop - start + STEP / 2, STEP)
    values = TONE_EMF * (np.sin(2 * np.pi * WANTED_HZ * times) + np.sin(2 * np.pi * BLOCKER_HZ * times))
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))
    return f"Vs src 0 dc 0 PWL({body}) td={start:.6e}"


def supply_ramp(vdd):
    return f"PWL(0 0 {RAMP:.3e} {vdd:g})"


def ripple_source(stop):
    """Digital baseband current on the shared VDD, seeded random per clock."""
    generator = np.random.default_rng(RIPPLE_SEED)
    period = 1 / RIPPLE_CLOCK_HZ
    points = [(0.0, 0.0), (RAMP, 0.0)]
    time = RAMP
    while time < stop:
        new = RIPPLE_PEAK * generator.random()
        points.append((time + RIPPLE_EDGE, new))
        points.append((time + period, new))
        time += period
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"Idig vdd 0 PWL({body})"


def run(name, full=False):
    env = spice.environment()
    vdd = env["vdd"]

    # code from hr_search, with its readings taken on the whole circuit
    search = closedloop.run(env, [WANTED_HZ], name=f"{name}_search")[0]
    code = tuple(search["final"])
    found, _ = trimsearch.simulate(f"{name}_ac", WANTED_HZ, BAND, [code], env)
    choice = found[code]

    start = RAMP + BIAS_WAIT if full else 0.0
    stop = start + SETTLE + RECORD
    deck = fixture(vdd, choice["h1"], choice["h2"], enable=1, band=BAND,
                   rf_source=tone_source(start, stop, full),
                   supply_source=supply_ramp(vdd) if full else None)
    if full:
        deck += ripple_source(stop) + "\n"

    check_at = f"{start:.6e}" if full else None
    control = ["save v(mix) v(vdd) v(xdut.xcore.ibn_lna) v(xdut.xcore.ibp_lna)"]
    if full:
        control += [f"tran {STEP:.3e} {stop:.6e} 0 {POWER_UP_MAX_STEP:.3e} uic",
                    f"meas tran ref_n find v(xdut.xcore.ibn_lna) at={check_at}",
                    f"meas tran ref_p find v(xdut.xcore.ibp_lna) at={check_at}",
                    f"meas tran vdd_on find v(vdd) at={check_at}",
                    "let ref_p = vdd_on - ref_p"]
    else:
        control += ["op",
                    "let ref_n = v(xdut.xcore.ibn_lna)",
                    "let ref_p = v(vdd) - v(xdut.xcore.ibp_lna)"]
    control += ["if ref_n < 0.25 | ref_p < 0.25",
                '  echo "reference not running"',
                "  quit 1",
                "end"]
    if not full:
        control.append(f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}")
    control.append(f"wrdata {name}_mix.txt v(mix)")
    body = deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    spice.run(name, body, env=env)

    time, values = spice.read_wrdata(env["dir"] / f"{name}_mix.txt", 1)
    window = time >= start + SETTLE
    out = values[window, 0].real
    wanted = measure.tone_amplitude(time[window], out, WANTED_HZ)
    blocker = measure.tone_amplitude(time[window], out, BLOCKER_HZ)
    available = TONE_EMF / 2
    print(f"h1_code = {choice['h1']}")
    print(f"h2_code = {choice['h2']}")
    print(f"readings = {search['readings']}")
    print(f"ac_rej_db = {choice['rej_db']:.3f}")
    print(f"gain_db = {measure.db20(wanted / available):.3f}")
    print(f"rej_db = {measure.rejection_db(wanted, blocker):.3f}")


def main(name, full=False):
    try:
        run(name, full)
    except (spice.SpiceError, measure.MeasureError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)
