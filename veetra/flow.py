"""The kit's stock OpenROAD flow on lna_seq, with the routed block's slack at each corner."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "lna_seq" / "config.mk"
DESIGN = "lna_seq"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"

FLOW_MINUTES = 15
STA_MINUTES = 2

NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except OSError as error:
        raise FlowError(f"{path}: cannot read: {error}") from None


def number(text, path, line):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{path}: no number in {line.strip()!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{path}: no finite number in {line.strip()!r}")
    return value


# Flow reports

def flow_liberty(log_path):
    """{corner: [Liberty files]} as the flow's final report step read them."""
    libraries = {}
    for line in read_text(log_path).splitlines():
        match = re.match(r"\s*read_liberty\s+-corner\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            libraries.setdefault(match[1], []).append(match[2])
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowError(f"{log_path}: the flow read no Liberty for corner {', '.join(missing)}")
    return libraries


def corner_slack(path, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["corner", corner]:
        found = lines[0].strip() if lines else "nothing"
        raise FlowError(f"{path}: first line should name corner {corner}, found {found!r}")

    slack = {}
    for line in lines:
        match = re.match(r"\s*worst slack (max|min)\b(.*)$", line)
        if not match:
            continue
        if match[1] in slack:
            raise FlowError(f"{path}: more than one 'worst slack {match[1]}' line")
        slack[match[1]] = number(match[2].strip(), path, line)
    for check in ("max", "min"):
        if check not in slack:
            raise FlowError(f"{path}: no 'worst slack {check}' line")
    return slack["max"], slack["min"]


def route_violations(path):
    """The detailed router's violation count from its metrics file."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


# Runs

def run(command, log, minutes, what, cwd=None):
    """Run command with its output in log; a time-out kills its whole process group."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on the PATH") from None
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} took over {minutes} minutes; see {log}") from None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    if code != 0:
        tail = [line for line in read_text(log).splitlines() if line.strip()][-5:]
        raise FlowError(f"{what} exited with {code}; see {log}\n" + "\n".join(tail))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def tcl_word(text):
    if re.search(r"[\s{}\\\[\]$\"]", str(text)):
        raise FlowError(f"path {text!r} holds a character that Tcl would read")
    return str(text)


def sta_script(corner, libraries, results, report):
    lines = [f"define_corners {corner}"]
    lines += [f"read_liberty -corner {corner} {tcl_word(library)}" for library in libraries]
    lines += [
        f"read_db {tcl_word(results / '6_final.odb')}",
        f"read_sdc {tcl_word(results / '6_final.sdc')}",
        f"read_spef {tcl_word(results / '6_final.spef')}",
        "",
        f"set report [open {tcl_word(report)} w]",
        f"puts $report \"corner {corner}\"",
    ]
    lines += [f"puts $report \"liberty {library}\"" for library in libraries]
    lines += ["close $report"]
    for command in ("report_worst_slack -max -digits 4",
                    "report_worst_slack -min -digits 4",
                    "report_parasitic_annotation",
                    "check_setup -verbose",
                    "report_checks -path_delay max -format full_clock_expanded -digits 3",
                    "report_checks -path_delay min -format full_clock_expanded -digits 3"):
        lines.append(f"{command} >> {tcl_word(report)}")
    return "\n".join(lines) + "\n"


def bench():
    flow_home = Path(environment("FLOW_HOME"))
    environment("PDK_ROOT")
    work = Path(environment("SIGNOFF_DIR")).resolve() / "flow"
    if not CONFIG.is_file():
        raise FlowError(f"{CONFIG}: no such file")

    # A stale run could pass its reports off as this one's
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
        work / "make.log", FLOW_MINUTES, "the OpenROAD flow")
    sys.stderr.write(f"veetra.flow: the flow took {time.monotonic() - start:.0f} s\n")

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    libraries = flow_liberty(logs / "6_report.log")
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: no such file")

    # 6_finish.rpt prints only the worst path of each check over both corners,
    # so we time the final odb once for each corner, with only that corner's
    # Liberty loaded, against the flow's own final SDC and SPEF.
    folder = work / "sta"
    folder.mkdir()
    figures = {}
    for corner in CORNERS:
        report = folder / f"{corner}.rpt"
        script = folder / f"{corner}.tcl"
        script.write_text(sta_script(corner, libraries[corner], results, report))
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
            folder / f"{corner}.log", STA_MINUTES, f"OpenSTA at the {corner} corner", cwd=folder)
        setup, hold = corner_slack(report, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    figures["route_violations"] = route_violations(logs / "5_2_route.json")
    return figures


ORDER = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
         "route_violations"]


def stop(signum, frame):
    raise SystemExit(f"veetra.flow: stopped by signal {signum}")


def main():
    # SIGTERM unwinds through run(), which then kills the flow's process group
    signal.signal(signal.SIGTERM, stop)
    try:
        figures = bench()
    except FlowError as error:
        sys.stderr.write(f"veetra.flow: error: {error}\n")
        return 1
    for name in ORDER:
        value = figures[name]
        sys.stdout.write(f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {value:.4f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
