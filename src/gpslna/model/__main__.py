"""Model bench for signoff, the model's level sweeps, and a two-tone run on the transistors."""

import argparse
import os
import sys

from ..tables import MeasurementError


def bench():
    from .bench import run_bench

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set: the bench runs under signoff")
    figures = run_bench(os.environ["SIGNOFF_DIR"], os.getcwd(), os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"])
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")


def sweep(record, folder):
    from .sweep import model_sweep

    summary = model_sweep(record, folder)
    print(f"{summary['corner']}: p1db_in_dbm = {summary['p1db_in_dbm']:.3f}, iip3_dbm = {summary['iip3_dbm']:.3f}")


def two_tone(record, folder):
    from .sweep import transistor_two_tone

    summary = transistor_two_tone(record, folder)
    for row in summary["levels"]:
        print(f"{summary['corner']} at {row['pin_dbm']:g} dBm per tone: transistor IIP3 {row['transistor_iip3_dbm']:.3f} dBm, "
              f"model IIP3 {row['model_iip3_dbm']:.3f} dBm, difference {row['difference_db']:+.3f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gpslna.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit and compare at the corner that signoff gives")
    for name, text in (("sweep", "compression and two-tone sweeps of the fitted model"),
                       ("two-tone", "two tones on the transistors and on the model")):
        command = commands.add_parser(name, help=text)
        command.add_argument("record", help="model.json that the bench left in its run folder")
        command.add_argument("--folder", default="build/model", help="where the results go")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench()
        elif arguments.command == "sweep":
            sweep(arguments.record, arguments.folder)
        else:
            two_tone(arguments.record, arguments.folder)
    except MeasurementError as error:
        print(f"model {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
