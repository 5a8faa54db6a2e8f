"""Parameters of the long records: the model bench's figures and the spreads of the mismatch samples."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from measure.model_bench import BenchError
from measure.model_bench import read_figures as echoed_figures
from model.parameters import SPREAD, ParameterError, from_mapping

SAMPLE_FIGURES = ("offset_mv", "offset_untrimmed_mv", "release_step_mv", "follower_shift_mv")
FEWEST_SAMPLES = 3


def read_figures(path, names):
    """Figures echoed as 'name = number' in a run's log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        return echoed_figures(path.read_text(errors="replace"), names)
    except BenchError as error:
        raise ParameterError(f"{path}: {error}") from None


def sample_logs(folder, corner):
    logs = sorted(Path(folder).glob(f"spec/calibration/{corner}_sample_*/run.log"))
    if len(logs) < FEWEST_SAMPLES:
        raise ParameterError(f"{folder}: {len(logs)} calibration samples at {corner}, {FEWEST_SAMPLES} or more are needed")
    return logs


def spreads(samples, step_v):
    """Offset terms of the model, in V, from the calibration bench's samples in mV.

    In reset at code 16 the held level minus the reference is the untrimmed offset less
    the release step. After the search that difference is what the comparator and the
    trim step leave, so the comparator's share is its spread less the step's quantisation.
    """
    figures = {name: np.array([sample[name] for sample in samples]) * 1e-3 for name in SAMPLE_FIGURES}
    release = figures["release_step_mv"]
    untrimmed_in_reset = figures["offset_untrimmed_mv"] - release
    trimmed_in_reset = figures["offset_mv"] - release
    quantisation = step_v**2 / 12
    comparator_variance = np.var(trimmed_in_reset, ddof=1) - quantisation
    return {
        "ota_offset_sigma_v": float(np.std(untrimmed_in_reset, ddof=1)),
        "comparator_offset_sigma_v": math.sqrt(max(comparator_variance, 0.0)),
        "switch_charge_v": float(np.mean(release)),
        "switch_charge_sigma_v": float(np.std(release, ddof=1)),
        "follower_sigma_v": float(np.std(figures["follower_shift_mv"], ddof=1)),
        # the search leaves the trimmed level half a step low on average, and the rest is a mean shift
        "mean_offset_v": float(np.mean(trimmed_in_reset)) + step_v / 2,
    }


def startup_time(folder, corner):
    """Longest bias start-up over the startup bench's supply ramps, in s."""
    logs = sorted(Path(folder).glob(f"spec/startup/{corner}_ramp_*/run.log"))
    logs += [path for path in [Path(folder) / "spec" / "startup" / corner / "run.log"] if path.is_file()]
    if not logs:
        raise ParameterError(f"{folder}: no startup run at {corner} is there")
    return max(read_figures(log, ["settle_us"])["settle_us"] for log in logs) * 1e-6


def combine(model_path, blocks, startup, corner):
    try:
        figures = json.loads(Path(model_path).read_text())
    except OSError as error:
        raise ParameterError(f"{model_path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{model_path}: not JSON ({error})") from None
    if not isinstance(figures, dict):
        raise ParameterError(f"{model_path}: expected a JSON object of named figures")
    already = sorted(set(figures) & (set(SPREAD) | {"mean_offset_v"}))
    if already:
        raise ParameterError(f"{model_path}: already holds {', '.join(already)}")
    if figures.get("corner") != corner:
        raise ParameterError(f"{model_path}: corner {figures.get('corner')!r}, the samples are at {corner}")

    step = from_mapping(figures, str(model_path)).trim_step_v
    samples = [read_figures(log, SAMPLE_FIGURES) for log in sample_logs(blocks, corner)]
    figures.update(spreads(samples, step))
    figures["startup_s"] = startup_time(startup, corner)

    from_mapping(figures, "combined parameters")
    return figures, len(samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description="parameters of the model's long records from block runs")
    parser.add_argument("model", help="model_parameters.json of the model bench")
    parser.add_argument("blocks", help="output folder of signoff sim for calibration, with samples")
    parser.add_argument("startup", help="output folder of signoff sim for startup")
    parser.add_argument("out", help="combined parameters, a JSON file")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        figures, count = combine(arguments.model, arguments.blocks, arguments.startup, arguments.corner)
    except ParameterError as error:
        sys.exit(f"block_runs: {error}")
    Path(arguments.out).write_text(json.dumps(figures, indent=1) + "\n")
    print(f"block_runs: {arguments.out} from {arguments.model} and {count} samples in {arguments.blocks}, start-up from {arguments.startup}")


if __name__ == "__main__":
    main()
