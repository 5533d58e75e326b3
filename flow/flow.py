#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = ("logs", "objects", "reports", "results")

# DESIGNS
# Configuration, constraints and work folder (when SIGNOFF_DIR is unset) of each top.
DESIGNS = {
    "trim_sar": ("config.mk", "constraint.sdc", "build/flow"),
    "trim_sar_iq": ("config_iq.mk", "constraint_iq.sdc", "build/flow_iq"),
}


class FlowError(Exception):
    pass


def tail(path, lines=30):
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command))} failed ({status}), end of {log}:\n{tail(log)}")


def make_command(flow_home, config, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=1", *targets]


def flow_variables(flow_home, config, work, names):
    command = make_command(flow_home, config, work, *(f"print-{name}" for name in names))
    output = subprocess.run(command[:1] + ["-s", "--no-print-directory"] + command[1:],
                            capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"the flow could not read {config.relative_to(ROOT)}:\n{output.stderr}")
    values = dict(re.findall(r"^(\w+): ?(.*)$", output.stdout, re.MULTILINE))
    return [values.get(name, "").split() for name in names]


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def metric(path, key):
    try:
        value = float(json.loads(existing(path).read_text())[key])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path}: no number under {key} ({error!r})")
    if not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value}")
    return value


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    try:
        [value] = map(float, found)
    except ValueError:
        raise FlowError(f"{log}: no single number on a '{name}' line")
    # OpenSTA gives an unconstrained design an infinite slack.
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"{log}: {name} is {value}, so no path was timed")
    return value


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in DESIGNS):
        raise FlowError(f"usage: flow.py [{' | '.join(DESIGNS)}], trim_sar when none is given")
    design = arguments[0] if arguments else "trim_sar"
    config_name, sdc_name, work_name = DESIGNS[design]
    config = existing(FLOW / config_name)
    sdc = existing(FLOW / sdc_name)

    if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must both be set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / work_name).resolve()
    logs, reports, results = (work / stage / "sky130hd" / design / "base"
                              for stage in ("logs", "reports", "results"))

    # CLEAN START
    # Every report read below must come from this run.
    work.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    # STOCK FLOW
    run(make_command(flow_home, config, work), work / "flow.log")

    # ROUTING
    violations = int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))
    listed = existing(reports / "5_route_drc.rpt").read_text().count("violation type:")
    violations = max(violations, listed)

    # SLACK OF THE FLOW'S OWN SESSION
    setup = {"flow": metric(logs / "6_report.json", "finish__timing__setup__ws")}
    hold = {"flow": metric(logs / "6_report.json", "finish__timing__hold__ws")}

    # SLACK AT EACH CORNER
    # The flow times both corners in one session, where the latency of the
    # generated comp_clk can mix them. The routed block is timed again with
    # one corner's Liberty loaded at a time, and the worst of all is taken.
    [corners] = flow_variables(flow_home, config, work, ["CORNERS"])
    if not corners:
        raise FlowError(f"{config.relative_to(ROOT)} names no CORNERS")
    libraries = flow_variables(flow_home, config, work,
                               [f"{corner.upper()}_LIB_FILES" for corner in corners])
    for corner, files in zip(corners, libraries):
        if len(files) != 1:
            raise FlowError(f"corner {corner} needs exactly one Liberty file, not {files}")
        env = dict(os.environ,
                   FLOW_ODB=str(existing(results / "6_final.odb")),
                   FLOW_SPEF=str(existing(results / "6_final.spef")),
                   FLOW_SDC=str(sdc),
                   FLOW_LIB=str(existing(Path(files[0]))))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "corner.tcl")], log, env)
        setup[corner] = figure(log, "setup_slack")
        hold[corner] = figure(log, "hold_slack")

    # FIGURES
    for session in [*corners, "flow"]:
        print(f"setup_slack_{session}_ns = {setup[session]:.4f}")
        print(f"hold_slack_{session}_ns = {hold[session]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
