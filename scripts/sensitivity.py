# Sensitivity of the decoded offset to supply and temperature

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import sensitivity  # noqa: E402

# Supply in mV and temperature in C of each run, as benches/sensitivity.toml sets them
SETTINGS = {"tt": (1800, 27), "tt_low": (1750, 27), "tt_high": (1850, 27), "tt_cold": (1800, -30), "tt_hot": (1800, 85)}


def main(paths):
    offsets = {}
    for path in paths:
        offset = sensitivity.read_log(Path(path).read_text(), path)
        offsets[offset.corner] = offset
        print(f"{offset.corner}: f_H {offset.f_high / 1e6:.3f} MHz, f_L {offset.f_low / 1e6:.3f} MHz, "
              f"decoded offset {offset.error_ps:.2f} ps with its own calibration")
    missing = sorted(set(SETTINGS) - set(offsets))
    if missing:
        raise SystemExit(f"sensitivity: no run for {', '.join(missing)}")
    nominal = offsets["tt"]

    # Calibrated at each setting, and calibrated once at typical
    for label, low, high, index, unit in (("supply", "tt_low", "tt_high", 0, "mV"), ("temperature", "tt_cold", "tt_hot", 1, "C")):
        own = sensitivity.slope(offsets[low], offsets[high], SETTINGS[low][index], SETTINGS[high][index])
        fixed = [offsets[name]._replace(error_ps=sensitivity.with_calibration(offsets[name], nominal.f_high, nominal.f_low))
                 for name in (low, high)]
        once = sensitivity.slope(*fixed, SETTINGS[low][index], SETTINGS[high][index])
        print(f"{label}: {own:+.3f} ps/{unit} calibrated at each setting, {once:+.3f} ps/{unit} calibrated at typical")


if __name__ == "__main__":
    main(sys.argv[1:])
