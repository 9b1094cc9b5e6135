"""The controller's Icarus benches: schedule and codes, and unknown outputs after reset."""

import os
import re
import subprocess
from pathlib import Path

from camshare import deck

RTL = "rtl/camshare_ctrl.sv"
SCHEDULE_LINES = ["codes_checked", "startup_cases", "schedule_failures", "code_failures",
                  "startup_failures", "total_failures"]
STARTUP_CASES = 3   # CLK running through reset, CLK starting after release, a reset under a period
RESET_LINES = ["reset_releases", "reset_checks", "reset_unknowns"]
SUMMARY = re.compile(r"^(\w+) = (.*)$")


def summary(text, names):
    """Counts of a bench's summary lines, each of names exactly once as 'name = N'.

    A summary line of any other name fails too, so that a count the bench prints is never
    left unread.
    """
    counts = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise ValueError(f"unparsed summary line: {line.strip()!r}")
        if name in counts:
            raise ValueError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} has no count: {line.strip()!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise ValueError(f"no {', '.join(missing)} line; the bench did not run to its end")
    return counts


def schedule_figures(text):
    counts = summary(text, SCHEDULE_LINES)
    parts = counts["schedule_failures"] + counts["code_failures"] + counts["startup_failures"]
    if counts["total_failures"] != parts:
        raise ValueError(f"total_failures {counts['total_failures']} is not the sum of "
                         f"schedule_failures, code_failures and startup_failures")
    if counts["codes_checked"] == 0:
        raise ValueError("the schedule bench checked no code")
    if counts["startup_cases"] != STARTUP_CASES:
        raise ValueError(f"the schedule bench finished {counts['startup_cases']} start-up cases "
                         f"of {STARTUP_CASES}")
    return {"failures": counts["total_failures"],
            "schedule_failures": counts["schedule_failures"],
            "code_failures": counts["code_failures"],
            "startup_failures": counts["startup_failures"],
            "codes_checked": counts["codes_checked"],
            "startup_cases": counts["startup_cases"]}


def reset_figures(text):
    counts = summary(text, RESET_LINES)
    if counts["reset_checks"] == 0 or counts["reset_releases"] == 0:
        raise ValueError("the reset bench checked nothing")
    return {"reset_unknowns": counts["reset_unknowns"],
            "reset_releases": counts["reset_releases"],
            "reset_checks": counts["reset_checks"]}


def first_lines(text):
    return " | ".join(line.strip() for line in text.splitlines() if line.strip())[:400] or "no output"


def run_bench(folder, bench):
    """Compile one bench with the controller, run it, and return its log."""
    build = folder / f"{bench}.vvp"
    compiled = subprocess.run([deck.tool("iverilog"), "-g2012", "-o", str(build), "-s", bench,
                               str(deck.ROOT / RTL), str(deck.ROOT / f"tests/rtl/{bench}.sv")],
                              capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}: {first_lines(compiled.stderr + compiled.stdout)}")

    ran = subprocess.run([deck.tool("vvp"), "-n", str(build)], capture_output=True, text=True, cwd=folder)
    log = ran.stdout + ran.stderr
    (folder / f"{bench}.log").write_text(log)
    if ran.returncode != 0:
        tail = log.strip().splitlines()[-3:]
        raise RuntimeError(f"vvp stopped on {bench} with status {ran.returncode}: "
                           f"{' | '.join(tail) or 'no output'}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or deck.ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for bench, figures in (("schedule_tb", schedule_figures), ("reset_tb", reset_figures)):
        log = run_bench(folder, bench)
        for line in log.splitlines():
            if line.strip() and not SUMMARY.match(line.strip()):
                print(f"{bench}: {line.strip()}")
        results.update(figures(log))

    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    deck.command(main, "logic")
