# Error against Start phase, from the sweep's logs
# Generates doc/sweep_error.png (make plots); the picture is committed with this script.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import sensitivity  # noqa: E402

PHASES = 16


def main(paths, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for path in paths:
        text = Path(path).read_text()
        corner = re.search(r"^sweep at (\S+): ", text, re.M)
        if not corner:
            raise SystemExit(f"{path}: not a sweep log")
        errors = sensitivity.phase_errors(text, path)
        if len(errors) != PHASES:
            raise SystemExit(f"{path}: {len(errors)} phases decoded, {PHASES} were run")
        mean = sum(errors.values()) / len(errors)
        phases = sorted(errors)
        print(f"{corner[1]}: {len(phases)} phases, mean offset {mean:.2f} ps")
        axes.plot([(phase + 0.37) / PHASES for phase in phases], [errors[phase] - mean for phase in phases],
                  marker="o", label=corner[1])
    axes.set_xlabel("Start phase, fraction of the 10 ns reference period")
    axes.set_ylabel("error, mean removed (ps)")
    axes.set_title("16-phase sweep, extracted ring, logic in its digital view")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:-1], sys.argv[-1])
