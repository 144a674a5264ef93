import os
import re
import shutil
import subprocess
from pathlib import Path

from .simulate import ROOT, SimulationError, command, report

DESIGN = ROOT / "rtl" / "bq_counter.sv"
BENCHES = {"failures": ROOT / "rtl" / "bq_counter_tb.sv",
           "unknown_outputs": ROOT / "rtl" / "bq_counter_reset_tb.sv"}
SIMULATOR_ERRORS = re.compile(r"^\s*(error|fatal|vvp error|internal error)\b|: error:|\bsorry:", re.I | re.M)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(arguments, folder, log):
    """Run one Icarus step and keep its output in log; a missing tool or any error raises."""
    if shutil.which(arguments[0]) is None:
        raise SimulationError(f"{arguments[0]} is not installed")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    found = SIMULATOR_ERRORS.search(output)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{' '.join(arguments[:2])} failed ({reason}), see {folder / log}")
    return output


def figure(text, name):
    """The count that a bench prints as 'name = N', which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = N' in the bench output, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise SimulationError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def simulate(name, bench, folder):
    image = f"{name}.vvp"
    tool(["iverilog", "-g2012", "-Wall", "-o", image, str(DESIGN), str(bench)], folder, f"{name}_compile.log")
    output = tool(["vvp", "-n", image], folder, f"{name}.log")
    if "$finish called" not in output:
        raise SimulationError(f"{bench.name} did not reach its $finish")
    return figure(output, name)


def main():
    folder = work_folder()
    report({name: simulate(name, bench, folder) for name, bench in BENCHES.items()})


if __name__ == "__main__":
    command("counter", main)
