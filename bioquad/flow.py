import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .simulate import ROOT, SimulationError, command, report

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "bq_counter.sdc"
CORES = 2
CORNERS = ("slow", "fast")
FLOW_ERRORS = re.compile(r"^\[ERROR [A-Z]+-\d+\]|^Error:", re.M)
SETUP_WARNINGS = re.compile(r"^Warning: There (is|are) \d+ .*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)$", re.M)


def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{' and '.join(missing)} not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not installed")
    # Yosys's abc hangs under a long TMPDIR.
    return {**os.environ, "TMPDIR": "/tmp"}


def make(work, targets, env, log):
    arguments = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                 f"NUM_CORES={CORES}", *targets]
    done = subprocess.run(arguments, capture_output=True, text=True, env=env)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise SimulationError(f"make {' '.join(targets)} failed (exit code {done.returncode}), see {log}:\n{tail}")
    return output


def variables(text, names):
    """Values of the flow's make variables from the output of its print-NAME targets."""
    found = dict(re.findall(r"^([A-Z_]+): (.*)$", text, re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise SimulationError(f"the flow gave no value for {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing: the flow's metric, which its DRC report must agree with."""
    try:
        value = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"no detailed routing violation count in the route metrics ({error})") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SimulationError(f"the route metrics give {value!r} violations")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != value:
        raise SimulationError(f"the route metrics give {value} violations and the DRC report lists {listed}")
    return value


def sta_script(liberty, results):
    return "\n".join([
        *(f"read_liberty {path}" for path in liberty.split()),
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        "check_setup -verbose",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        ""])


def slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    problem = SETUP_WARNINGS.search(log) or FLOW_ERRORS.search(log)
    if problem:
        raise SimulationError(f"the timing run reports a problem: {problem[0]}")
    found = {}
    for kind, value in WORST.findall(log):
        if kind in found:
            raise SimulationError(f"two worst {kind} slacks in the timing log")
        try:
            found[kind] = float(value)
        except ValueError:
            raise SimulationError(f"worst {kind} slack is not a number: {value!r}") from None
        if found[kind] != found[kind] or abs(found[kind]) == float("inf"):
            raise SimulationError(f"worst {kind} slack is {value}: no timed path")
    if set(found) != {"max", "min"}:
        raise SimulationError(f"the timing log lacks a worst slack for {sorted({'max', 'min'} - set(found))}")
    return found["max"], found["min"]


def worst(per_corner):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not per_corner:
        raise SimulationError("no corner was timed")
    return min(setup for setup, _ in per_corner.values()), min(hold for _, hold in per_corner.values())


def time_corner(corner, liberty, results, folder):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    script.write_text(sta_script(liberty, results))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES), script.name], cwd=folder,
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"openroad failed on {script} (exit code {done.returncode}), see {log}")
    return slacks(log.read_text())


def read(path):
    if not path.is_file():
        raise SimulationError(f"{path} is missing: the flow did not finish")
    return path.read_text()


def main():
    env = environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "orfs"

    # A by-hand run starts from nothing, since the flow would keep stale results.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    paths = variables(make(work, [f"print-{name}" for name in names], env, folder / "variables.log"), names)

    started = time.monotonic()
    make(work, ["finish"], env, folder / "flow.log")
    print(f"flow run time: {time.monotonic() - started:.0f} s")

    results, logs, reports = (Path(paths[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise SimulationError(f"{results / name} is missing: the flow did not finish")

    per_corner = {corner: time_corner(corner, paths[f"{corner.upper()}_LIB_FILES"], results, folder)
                  for corner in CORNERS}
    setup, hold = worst(per_corner)
    cells = json.loads(read(logs / "6_report.json")).get("finish__design__instance__count__stdcell")

    figures = {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner, (corner_setup, corner_hold) in per_corner.items():
        figures[f"setup_slack_{corner}_ns"] = corner_setup
        figures[f"hold_slack_{corner}_ns"] = corner_hold
    if isinstance(cells, int):
        figures["cells"] = cells
    report(figures)


if __name__ == "__main__":
    command("flow", main)
