"""Commands of the link model: `bench` and `noise` under signoff, `predict` from a parameter
file."""

import argparse
import os
import sys
from pathlib import Path

from .params import ModelError, read_params
from .predict import predict


def show(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def run_in_signoff(run):
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ModelError("SIGNOFF_DIR is not set: the model benches run under signoff")
    for name, value in run(Path.cwd(), run_dir):
        show(name, value)


def run_bench(args):
    from .bench import run

    run_in_signoff(run)


def run_noise_bench(args):
    from .noise_bench import run

    run_in_signoff(run)


def run_predict(args):
    model = predict(read_params(args.params))
    show("eye_ui", model.eye_ui)
    show("sens_1e9_ua", model.sens_a * 1e6)
    show("noise_in_ua", model.noise_a * 1e6)
    show("offset_in_ua", model.offset_a * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="henfiber_model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="run the model bench in $SIGNOFF_DIR")
    commands.add_parser("noise", help="run the model_noise bench in $SIGNOFF_DIR")
    predict_parser = commands.add_parser("predict", help="the model's figures from a parameter file")
    predict_parser.add_argument("--params", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        {"bench": run_bench, "noise": run_noise_bench, "predict": run_predict}[args.command](args)
    except ModelError as error:
        print(f"henfiber_model: {error}", file=sys.stderr)
        return 1
    return 0
