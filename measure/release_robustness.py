"""Release charge of the feedback block with its switch lengths and rst couplings shifted together."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LIMIT_MV = 1.2
FIGURE = re.compile(r"reset_injection_mv\s*=\s*([-+0-9.eE]+)")
CASES = {
    "rerun": {},
    "lengths +5 nm": {"length": 0.005},
    "lengths -5 nm": {"length": -0.005},
    "couplings +10%": {"coupling": 1.1},
    "couplings -10%": {"coupling": 0.9},
}
LVT = "sky130_fd_pr__nfet_01v8_lvt"
SHIFTED = LVT + "_shifted"


def base(node):
    # pieces of an extracted net are NET__*
    return node.lower().split("__")[0]


def feedback_span(lines):
    start = next(index for index, line in enumerate(lines) if re.match(r"\.subckt\s+feedback\s", line, re.I))
    end = next(index for index in range(start, len(lines)) if re.match(r"\.ends", lines[index], re.I))
    return start, end


def shifted_models(deck, step):
    # the kit's lvt nfet under a subcircuit name of its own, every bin drawn step longer (BSIM4 xl),
    # which moves the channel charge and the current together; a shorter drawn l has no bin
    models = next(pathlib.Path(path) for path in re.findall(r"^\.include\s+(\S+models_fet\.spice)", deck, re.M))
    lines = models.read_text().split("\n")
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{LVT}\s", line))
    end = next(index for index in range(start, len(lines)) if re.match(rf"\.ends\s+{LVT}\b", lines[index]))
    block = "\n".join(lines[start:end + 1])
    block = re.sub(rf"\b{LVT}\b", SHIFTED, block)
    block, count = re.subn(r"\bxl\s*=\s*0\b", f"xl = {step:g}", block)
    if not count:
        sys.exit(f"no xl in the lvt bins of {models}")
    return block


def shift_length(line):
    # the switch (gate on rst) and the dummy (gate on rst_b)
    words = line.split()
    if len(words) < 6 or words[5] != LVT or base(words[2]) not in ("rst", "rst_b"):
        return line
    words[5] = SHIFTED
    return " ".join(words)


def scale_coupling(line, factor):
    words = line.split()
    if not words[0].lower().startswith("c") or len(words) < 4:
        return line
    if {base(words[1]), base(words[2])} not in ({"inn", "rst"}, {"inn", "rst_b"}):
        return line
    words[3] = f"{float(words[3]) * factor:.6g}"
    return " ".join(words)


def perturb(text, change, deck):
    lines = text.split("\n")
    start, end = feedback_span(lines)
    for index in range(start + 1, end):
        if "length" in change:
            lines[index] = shift_length(lines[index])
        if "coupling" in change:
            lines[index] = scale_coupling(lines[index], change["coupling"])
    if "length" in change:
        lines.append(shifted_models(deck, change["length"] * 1e-6))
    return "\n".join(lines)


def figure(text):
    found = FIGURE.findall(text)
    return float(found[-1]) if found else None


def nominal_run(folder, corner):
    out = folder / corner / "nominal"
    result = subprocess.run(["signoff", "sim", "signoff/core.toml", "reset_switch", "--corner", corner,
                             "--samples", "0", "--out", str(out)], capture_output=True, text=True)
    (folder / corner / "nominal.log").write_text(result.stdout + result.stderr)
    runs = list(out.glob("spec/reset_switch/*/run.sp"))
    if not runs:
        sys.exit(f"no run of reset_switch under {out}:\n{result.stdout}{result.stderr}")
    return runs[0], figure(result.stdout)


def perturbed_run(folder, corner, run_deck, name, change):
    run = folder / corner / re.sub(r"\W+", "_", name.replace("+", "plus ").replace("-", "minus ")).strip("_")
    if run.exists():
        shutil.rmtree(run)
    shutil.copytree(run_deck.parent, run)
    cells = run / "cells.spice"
    cells.write_text(perturb(cells.read_text(), change, run_deck.read_text()))
    # signoff's .spiceinit sets the compatibility mode and one thread
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(run_deck.parents[3].resolve() / "spice"))
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=run, env=settings, capture_output=True, text=True)
    (run / "perturbed.log").write_text(result.stdout + result.stderr)
    return figure(result.stdout)


def corner_runs(folder, corner):
    deck, signed = nominal_run(folder, corner)
    values = {"signoff sim": signed}
    for name, change in CASES.items():
        values[name] = perturbed_run(folder, corner, deck, name, change)
    return corner, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = dict(pool.map(lambda corner: corner_runs(args.folder, corner), CORNERS))

    print(f"{'case':<16}" + "".join(f"{corner:>10}" for corner in CORNERS))
    outside = False
    for name in ("signoff sim", *CASES):
        row = [results[corner][name] for corner in CORNERS]
        outside |= any(value is None or abs(value) > LIMIT_MV for value in row)
        print(f"{name:<16}" + "".join(f"{'none':>10}" if value is None else f"{value:>10.3f}" for value in row))
    print(f"release charge in mV at the output, limit +/-{LIMIT_MV} mV: " + ("missed" if outside else "held"))
    return int(outside)


if __name__ == "__main__":
    sys.exit(main())
