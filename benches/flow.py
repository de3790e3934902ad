"""flow: the sequencer through the stock OpenROAD flow; worst slack over its corners and routing violations."""

import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
# A run takes about a minute, so the time-out only catches a hung tool
TIMEOUT = 8 * 60
# the per-corner report holds four digits, the metrics six
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path} can't be read ({error.strerror})") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON ({error})") from None


def corner_slack(path, corners=CORNERS):
    """Setup and hold slack of each corner, from lines 'CORNER setup|hold NS', as {corner: {check: ns}}."""
    slack = {}
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"{path}:{count}: can't read '{line}'")
        corner, check, value = fields
        if corner not in corners:
            raise FlowError(f"{path}:{count}: corner {corner} is not one of {', '.join(corners)}")
        if check in slack.get(corner, {}):
            raise FlowError(f"{path}:{count}: {corner} {check} appears twice")
        if value == "none":
            raise FlowError(f"{path}:{count}: no {check} path was timed at {corner}")
        slack.setdefault(corner, {})[check] = number(value, f"{path}:{count}")
    for corner in corners:
        for check in ("setup", "hold"):
            if check not in slack.get(corner, {}):
                raise FlowError(f"{path}: no {check} slack at corner {corner}")
    return slack


def worst(slack, check):
    return min(checks[check] for checks in slack.values())


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def check_agreement(slack, metrics, path):
    """The final metrics' worst slack, over all corners at once, must be the worst of the corners'."""
    for check in ("setup", "hold"):
        overall = metric(metrics, f"finish__timing__{check}__ws", path)
        if abs(overall - worst(slack, check)) > AGREEMENT_NS:
            raise FlowError(f"{path}: worst {check} slack {overall} ns against {worst(slack, check)} ns "
                            "of the corners' report")


def route_violations(metrics_path, drc_path):
    """Detailed-route violations from the route metrics, checked against the router's DRC report."""
    count = metric(read_json(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise FlowError(f"{metrics_path}: {count} is not a count of violations")
    listed = sum(1 for line in read_text(drc_path).splitlines() if re.match(r"\s*violation type:", line))
    if listed != count:
        raise FlowError(f"{drc_path} lists {listed} violations, the route metrics {int(count)}")
    return int(count)


def check_derates(path):
    """The final SDC must still carry the 5 % derates, as write_sdc puts them."""
    text = read_text(path)
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate\s+-{edge}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or abs(number(found[0], f"{path}: {edge} derate") - factor) > 1e-6:
            raise FlowError(f"{path}: no single {edge} derate of {factor} on the whole design")


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["bash", str(SCRIPT), str(work)], stdout=stream,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"can't start {SCRIPT} ({error.strerror})") from None
        try:
            status = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            # the flow's make and tools run in the session that we started
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow ran longer than {TIMEOUT // 60} minutes; its log is {log}") from None
    if status != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow failed (exit {status}); the end of {log}:\n{tail}")


def figures(work):
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    check_derates(results / "6_final.sdc")
    slack = corner_slack(reports / "6_corner_slack.rpt")
    check_agreement(slack, read_json(logs / "6_report.json"), logs / "6_report.json")
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    return worst(slack, "setup"), worst(slack, "hold"), violations


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "orfs" if folder else ROOT / "build" / "flow"
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
