import argparse
import sys

from model import records
from model.linearity import CHARGES
from model.noise import output_noise
from model.parameters import ParameterError, load
from model.transfer import breakdown


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def row_time(arguments):
    params = load(arguments.params)
    figures = breakdown(params, slewing=not arguments.no_slewing)
    figures["output_noise_mv"] = output_noise(params) * 1e3
    print_figures(figures)


def record(arguments):
    params = load(arguments.params)
    command = f"python3 -m model records {arguments.record} {arguments.params}"
    if arguments.record == "inl":
        command += f" --charges {arguments.charges}"
        text = records.inl_record(params, arguments.params, command, arguments.charges)
    elif arguments.record == "offset":
        command += f" --columns {arguments.columns} --seed {arguments.seed}"
        text = records.offset_record(params, arguments.params, command, arguments.columns, arguments.seed)
    else:
        text = records.calibration_record(params, arguments.params, command)
    sys.stdout.write(text)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model", description="Behavioural model of the Jalcar column channel.")
    commands = top.add_subparsers(dest="command", required=True)

    settling = commands.add_parser("row-time", help="row transfer time and its breakdown")
    settling.add_argument("params", help="parameters, a JSON file")
    settling.add_argument("--no-slewing", action="store_true", help="linear settling only")
    settling.set_defaults(run=row_time)

    sections = commands.add_parser("records", help="reStructuredText sections of the long runs")
    kinds = sections.add_subparsers(dest="record", required=True)
    inl = kinds.add_parser("inl", help="INL over the swing")
    inl.add_argument("params")
    inl.add_argument("--charges", type=int, default=CHARGES)
    spread = kinds.add_parser("offset", help="residual offset over many columns")
    spread.add_argument("params")
    spread.add_argument("--columns", type=int, default=2000)
    spread.add_argument("--seed", type=int, default=1)
    timing = kinds.add_parser("calibration", help="calibration timing over supply ramps")
    timing.add_argument("params")
    sections.set_defaults(run=record)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except ParameterError as error:
        sys.exit(f"model: bad parameters: {error}")
    except ValueError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
