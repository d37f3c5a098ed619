"""Command line of the model"""
import argparse
import sys

from model import ModelError, commands


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    actions = parser.add_subparsers(dest="action", required=True)
    figures = actions.add_parser("figures", help="SNDR, settling and thermal figures of a corner")
    figures.add_argument("blocks", help="block-figures file")
    mean = actions.add_parser("mean_code", help="mean DAC level at a DC input")
    mean.add_argument("blocks", help="block-figures file")
    mean.add_argument("--vin", type=float, required=True, help="differential DC input (V)")
    mean.add_argument("--settle", type=int, default=commands.MEAN_SETTLE,
                      help="cycles before the 128 averaged ones")
    actions.add_parser("settling_fit", help="closed form against the time-domain settling noise")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "figures":
            commands.figures(arguments.blocks)
        elif arguments.action == "mean_code":
            commands.mean_code(arguments.blocks, arguments.vin, arguments.settle)
        else:
            commands.settling_fit()
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
