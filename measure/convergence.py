# ============================================================================
# measure/convergence.py  step figures at two solver settings compared
# ============================================================================

import json
import math
import sys
from pathlib import Path

STATIC_ERROR_PCT = 0.1
SETTLE_US = 1.0


def compare(tight, chosen):
    """Differences of static error and settling time, and whether both are inside their bounds."""
    for name, figures in (("tight", tight), ("chosen", chosen)):
        for key in ("static_error_pct", "settle_us"):
            if not math.isfinite(figures.get(key, math.nan)):
                raise ValueError(f"the {name} run has no finite {key}")
    error = abs(tight["static_error_pct"] - chosen["static_error_pct"])
    settle = abs(tight["settle_us"] - chosen["settle_us"])
    return error, settle, error <= STATIC_ERROR_PCT and settle <= SETTLE_US


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.convergence TIGHT.json CHOSEN.json")
    tight, chosen = (json.loads(Path(name).read_text()) for name in argv[1:])
    try:
        error, settle, inside = compare(tight, chosen)
    except ValueError as missing:
        print(f"static_error_pct   tight {tight.get('static_error_pct', math.nan):10.4f}   "
              f"chosen {chosen.get('static_error_pct', math.nan):10.4f}")
        print(f"convergence: cannot compare, {missing}")
        return 1
    for key in ("static_error_pct", "settle_us", "level_pct"):
        print(f"{key:18s} tight {tight.get(key, math.nan):10.4f}   chosen {chosen.get(key, math.nan):10.4f}")
    print(f"static error moved {error:.4f} % FS (bound {STATIC_ERROR_PCT}), settling {settle:.3f} us (bound {SETTLE_US})")
    print("convergence: inside both bounds" if inside else "convergence: OUTSIDE a bound")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
