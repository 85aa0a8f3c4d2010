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
    """Differences of static error and settling time, and whether both are inside their bounds.

    The static error is compared with its sign, through the settled level:
    static_error_pct is its size only, so two runs on either side of the
    command would look closer than they are.
    """
    for name, figures in (("tight", tight), ("chosen", chosen)):
        for key in ("level_pct", "settle_us"):
            if not math.isfinite(figures.get(key, math.nan)):
                raise ValueError(f"the {name} run has no finite {key}")
    error = abs(tight["level_pct"] - chosen["level_pct"])
    settle = abs(tight["settle_us"] - chosen["settle_us"])
    return error, settle, error <= STATIC_ERROR_PCT and settle <= SETTLE_US


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.convergence TIGHT.json CHOSEN.json")
    tight, chosen = (json.loads(Path(name).read_text()) for name in argv[1:])
    try:
        error, settle, inside = compare(tight, chosen)
    except ValueError as missing:
        print(f"level_pct          tight {tight.get('level_pct', math.nan):10.4f}   "
              f"chosen {chosen.get('level_pct', math.nan):10.4f}")
        print(f"convergence: cannot compare, {missing}")
        return 1
    for key in ("static_error_pct", "settle_us", "level_pct"):
        print(f"{key:18s} tight {tight.get(key, math.nan):10.4f}   chosen {chosen.get(key, math.nan):10.4f}")
    print(f"static error moved {error:.4f} % FS (bound {STATIC_ERROR_PCT}), settling {settle:.3f} us (bound {SETTLE_US})")
    print("convergence: inside both bounds" if inside else "convergence: OUTSIDE a bound")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
