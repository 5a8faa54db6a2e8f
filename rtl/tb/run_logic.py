import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "jalcar_ctrl.sv"
TESTBENCH = ROOT / "rtl" / "tb"

# top module, sources ahead of the RTL, summary lines
BENCHES = (
    ("jalcar_ctrl_tb", ["analog_model.sv", "jalcar_ctrl_tb.sv"], ("failures", "cases")),
    ("jalcar_ctrl_reset_tb", ["jalcar_ctrl_reset_tb.sv"], ("unknown_outputs",)),
)

TIME_LIMIT_MARK = "time limit of"
SUMMARY_LINE = re.compile(r"([a-z_]+) = ([0-9]+)")


class BenchError(Exception):
    pass


def parse_summary(text, names):
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        name = re.split(r"[\s=]", stripped, maxsplit=1)[0]
        if name not in names:
            continue
        match = SUMMARY_LINE.fullmatch(stripped)
        if match is None:
            raise BenchError(f"summary line not understood: {line!r}")
        if name in values:
            raise BenchError(f"summary line {name} printed twice")
        values[name] = int(match.group(2))

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("summary line missing: " + ", ".join(missing))
    return values


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL:")]


def check_finished(text):
    for line in failure_lines(text):
        if TIME_LIMIT_MARK in line:
            raise BenchError(f"the bench did not finish: {line}")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/work_logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_bench(top, sources, names, folder):
    program = folder / f"{top}.vvp"
    sources = [str(TESTBENCH / source) for source in sources] + [str(RTL)]

    # The benches' `timescale carries on to the RTL, which has none of its own.
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(program)] + sources
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                               stdin=subprocess.DEVNULL, cwd=folder)
    output = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(output)
    if simulated.returncode != 0:
        raise BenchError(f"{top} ended with exit code {simulated.returncode}:\n{output}")

    try:
        check_finished(output)
        values = parse_summary(simulated.stdout, names)
    except BenchError as error:
        raise BenchError(f"{top}: {error}") from None
    return values, failure_lines(simulated.stdout)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"run_logic: {tool} not found on PATH", file=sys.stderr)
            return 1

    folder = work_folder()
    values = {}
    failures = []
    try:
        for top, sources, names in BENCHES:
            bench_values, bench_failures = run_bench(top, sources, names, folder)
            values.update(bench_values)
            failures += bench_failures
    except (BenchError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for line in failures:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
