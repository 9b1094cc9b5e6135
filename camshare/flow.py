"""The controller through the kit's stock ORFS flow: route violations and slack at each corner."""

import os
import re
import subprocess
from pathlib import Path

from camshare import deck

DESIGN = "ihp-sg13g2/camshare_ctrl/base"
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"
CORNERS = ("slow", "fast")
REPORT_LINES = ([f"{kind}_slack_ns_{corner}" for corner in CORNERS for kind in ("setup", "hold")]
                + [f"power_uw_{corner}" for corner in CORNERS]
                + ["cell_count", "cell_area_um2", "die_width_um", "die_height_um",
                   "max_slew_violations", "max_capacitance_violations", "max_fanout_slack"])
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ValueError("the detailed-route log holds no violation count; the router did not finish")
    count = int(counts[-1])
    markers = sum(1 for line in drc_report.splitlines() if line.startswith("violation type"))
    if markers != count:
        raise ValueError(f"the router counts {count} violations and its DRC report lists {markers}")
    return count


def report_figures(text):
    """The figures that flow/report.tcl prints, each exactly once, and no error from openroad."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise ValueError(f"openroad reported an error: {line}")
        name = line.split(" = ")[0]
        if name not in REPORT_LINES:
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"unparsed report line: {line!r}")
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        figures[name] = float(match.group(2))
    missing = [name for name in REPORT_LINES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} line; the timing report did not run to its end")
    return figures


def figures(route_log, drc_report, report):
    """The bench's figures: the rows take the worst corner, and each corner is printed too."""
    found = report_figures(report)
    result = {"route_violations": route_violations(route_log, drc_report),
              "setup_slack_ns": min(found[f"setup_slack_ns_{corner}"] for corner in CORNERS),
              "hold_slack_ns": min(found[f"hold_slack_ns_{corner}"] for corner in CORNERS)}
    result.update(found)
    return result


def run_logged(command, log, failure, **options):
    """Run a command, keep its output in log, and stop with its last lines if it fails."""
    ran = subprocess.run(command, capture_output=True, text=True, **options)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        tail = (ran.stdout + ran.stderr).strip().splitlines()[-5:]
        raise RuntimeError(f"{failure} with status {ran.returncode}: {' | '.join(tail) or 'no output'}")
    return ran


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or deck.ROOT / "build/flow")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    env = dict(os.environ, FLOW_HOME=str(flow_home), CAMSHARE_FLOW_WORK=str(work))
    run_logged(["bash", str(deck.ROOT / "flow/run.sh")], folder / "run.log", "the flow failed", env=env)

    results = work / "results" / DESIGN
    route_log = work / "logs" / DESIGN / "5_2_route.log"
    drc_report = work / "reports" / DESIGN / "5_route_drc.rpt"
    for path in (results / "6_final.odb", results / "6_final.spef", route_log, drc_report):
        if not path.is_file():
            raise RuntimeError(f"the flow left no {path}")

    env.update(CAMSHARE_RESULTS=str(results), CAMSHARE_REPORTS=str(folder),
               CAMSHARE_PLATFORM_LIB=str(flow_home / PLATFORM_LIB),
               CAMSHARE_SDC=str(deck.ROOT / "flow/camshare_ctrl.sdc"))
    timed = run_logged([deck.tool("openroad"), "-no_init", "-no_splash", "-exit", str(deck.ROOT / "flow/report.tcl")],
                       folder / "report.log", "openroad stopped on the timing report", env=env, cwd=folder)

    found = figures(route_log.read_text(), drc_report.read_text(), timed.stdout)
    for name, value in found.items():
        text = str(int(value)) if float(value).is_integer() and "slack_ns" not in name else f"{value:g}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    deck.command(main, "flow")
