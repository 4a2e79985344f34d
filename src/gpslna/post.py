"""Figures of one testbench run, printed as name = value."""

import argparse
import math
import os
import sys

from .tables import MeasurementError


def _measurement(kind):
    if kind == "noise":
        from .noise import measure_noise
        return measure_noise
    if kind == "sparam":
        from .sparam import measure_sparam
        return measure_sparam
    from .top import measure_top
    return measure_top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gpslna.post", description=__doc__)
    parser.add_argument("kind", choices=["noise", "sparam", "startup", "top"])
    parser.add_argument("--band", action="append", default=[], metavar="NAME=LEAST:GREATEST",
                        help="expected final value of a start-up current, in amperes")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {arguments.kind}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        if arguments.kind == "startup":
            from .startup import measure_startup, parse_bands
            figures = measure_startup(folder, parse_bands(arguments.band))
        elif arguments.band:
            raise MeasurementError("--band applies to the startup bench only")
        else:
            figures = _measurement(arguments.kind)(folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}, not a finite number")
    except MeasurementError as error:
        print(f"post {arguments.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value!r}" if isinstance(value, int) else f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
