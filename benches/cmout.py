#!/usr/bin/env python3
"""Common modes of X and Y after wake-up, at the code that the trim search gives the corner's
process."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = Path(__file__).resolve().parent / "cmout.sp"
FIGURES = ("x_cm_mv", "y_cm_mv", "vcm_err_mv")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
    fallbacks = []

    # A part is trimmed once for its process; at another code the tuning loop can sit at an end
    # of its range, which no trimmed part does.
    code = function.trimmed_code(folder, fallbacks)
    print(f"code = {code}")

    function.write_sequencer(folder)
    log = trim.run_deck(folder, "cmout", function.function_deck(code, DECK),
                        float(os.environ["SIGNOFF_TEMP"]), fallbacks, [])
    trim.fail_on_fallbacks(fallbacks)
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} values of {name} in the log, expected one")
        value = float(found[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {found[0]}, not a number")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.SimulationError, MeasureError, KeyError, OSError, ValueError) as error:
        print(f"cmout: {error}", file=sys.stderr)
        sys.exit(1)
