import argparse
import json
import pathlib
import sys

from . import builder, record, trends


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m domlay_model")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="model one coil from its geometry record and the kit's rule table")
    build.add_argument("record")
    build.add_argument("table")
    build.add_argument("--json")
    build.add_argument("--spice")
    report = commands.add_parser("trends", help="print the trend report of a folder of grid records")
    report.add_argument("folder")
    report.add_argument("table")
    options = parser.parse_args(arguments)
    if options.command == "trends":
        try:
            kit, points = trends.load(options.folder, options.table)
            text = trends.report(kit, points)
        except record.Unusable as error:
            print(f"domlay_model: cannot run: {error}", file=sys.stderr)
            return 2
        print(text)
        return 0
    try:
        model = builder.build(record.load(options.record), record.table(options.table))
    except record.Unusable as error:
        print(f"domlay_model: cannot run: {error}", file=sys.stderr)
        return 2
    if options.json:
        pathlib.Path(options.json).write_text(json.dumps(model.summary(), indent=1) + "\n")
    if options.spice:
        pathlib.Path(options.spice).write_text(model.spice())
    print(model.report(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
