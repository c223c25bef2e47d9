"""The nutbias command."""

from __future__ import annotations

import argparse
import sys

from nutbias import running, schematic, size, supply, sweep
from nutbias.design import DesignError
from nutbias.extract import ExtractError
from nutbias.loop import LoopError
from nutbias.params import ParameterError
from nutbias.topology import SizingError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="nutbias", description="Nanoamp current references on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("schematic", help="write the xschem schematic and symbol of a design file")
    drawing.add_argument("design", help="design file, design/CELL.toml")
    drawing.add_argument("--out", default="xschem", help="folder for CELL.sch and CELL.sym (default: xschem)")

    sizing = commands.add_parser("size", help="size a cell and write its design file")
    size.add_arguments(sizing)

    predicting = commands.add_parser("predict", help="the running point of a design file, each device read at "
                                                     "its own level")
    running.add_arguments(predicting)

    extraction = commands.add_parser("extract", help="fit the device parameters at every corner and temperature")
    sweep.add_arguments(extraction)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    try:
        if args.command == "schematic":
            for path in schematic.write(args.design, args.out):
                print(f"wrote {path}")
        elif args.command == "size":
            result, path = size.run(args, argv)
            print(size.summary(result))
            print(f"wrote {path}")
        elif args.command == "predict":
            print("\n".join(running.report(args.design, args.corner, args.temp, args.vdd, args.params,
                                            args.levels, shares=args.shares)))
        elif args.command == "extract":
            return sweep.run(args, argv)
    except ExtractError as error:
        print(f"nutbias: error: {error}", file=sys.stderr)
        return 1
    except (SizingError, ParameterError, LoopError, supply.SupplyError) as error:
        print(f"nutbias: error: {error}", file=sys.stderr)
        return 1
    except DesignError as error:
        print(f"nutbias: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"nutbias: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
