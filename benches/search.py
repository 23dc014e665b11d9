#!/usr/bin/env python3
# ==========================================================================
# search.py   hr_search trimming the whole circuit at one corner
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import closedloop, measure, spice, trimsearch  # noqa: E402
from goshrx.fixture import frequency_label  # noqa: E402

FREQUENCIES = [0.5e9, 1.0e9, 1.6e9]


def main():
    env = spice.environment()
    results = closedloop.run(env, FREQUENCIES)

    # enable and band as written
    for result in results:
        if (result["hr_en"], result["hr_band"]) != (1, result["band"]):
            raise spice.SpiceError(f"search {frequency_label(result['f1_hz'])}: hr_en {result['hr_en']} and "
                                   f"band {result['hr_band']} after the search, band {result['band']} written")

    # rejection and wanted loss at each final code, from an AC sweep
    for result in results:
        label = frequency_label(result["f1_hz"])
        final = tuple(result["final"])
        found, _ = trimsearch.simulate(f"final_{label}", result["f1_hz"], result["band"], [final], env)
        chosen = found[final]
        print(f"search {label}: start {tuple(result['start'])}, final {final} after {result['readings']} readings")
        print(f"h1_code_{label} = {final[0]}")
        print(f"h2_code_{label} = {final[1]}")
        print(f"readings_{label} = {result['readings']}")
        print(f"rej_{label}_db = {chosen['rej_db']:.3f}")
        print(f"loss_{label}_db = {chosen['loss_db']:.3f}")
        if result["readings_counted"] != result["readings"]:
            raise spice.SpiceError(f"search {label}: READINGS says {result['readings_counted']}, "
                                   f"the detector answered {result['readings']}")
    print(f"readings_max = {max(result['readings'] for result in results)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as exc:
        print(f"search: {exc}", file=sys.stderr)
        sys.exit(1)
