"""Whole-circuit decks for the command benches, and their ngspice runs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["design/camshare_analog.sp", "benches/controller.sp", "benches/fixture.sp"]
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RuntimeError(f"{name} is not set: run this bench through signoff")
    return value


def signoff_inputs():
    """Run folder, corner header and leaf netlist that signoff hands a command bench, and the
    corner's VCM and VREFP."""
    return (Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
            float(environment("SIGNOFF_VCM")), float(environment("SIGNOFF_VREFP")))


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def command(main, name):
    """Run a bench's main, turning a failure into one line on stderr and exit status 1."""
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def inline(path):
    """A level above the leaf cells, with $ROOT made the project's path.

    ngspice lowercases the netlist, paths in d_cosim's sim_args too, so a project path with
    capitals would leave the controller unloaded; that stops here with its reason.
    """
    if str(ROOT) != str(ROOT).lower():
        raise RuntimeError(f"{ROOT} has capitals, which ngspice lowercases in the controller's "
                           "d_cosim path; use a checkout under a lowercase path")
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def held_common_mode(vcm, vrefp, ratio):
    """Common mode of the history at steady state, for a held ratio of 16 (Cu + c_u) over the
    line at its share: the lines bring VREFP into every share."""
    return vcm + (1 - ratio) * (vrefp - vcm)


def whole_circuit(title, header, netlist, params, sources, stop, saves, output, common, held=0.0, hold=True):
    """Deck text: kit header, leaf cells, the levels above them, the bench's own lines.

    The history starts from the held differential voltage held, around the common mode common
    (held_common_mode of the corner). With hold, the fixture keeps it there through the
    start-up clear; without, the clear takes it to VCM.
    """
    lines = [title, f".include {header}", f".include {netlist}"]
    for level in LEVELS:
        lines += [f"* {level}", inline(level)]
    positive, negative = f"{common + held / 2:.6f}", f"{common - held / 2:.6f}"
    preset = {"history_p": positive, "history_n": negative, "preset_hold": int(hold)}
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in {**params, **preset}.items()))
    lines += list(sources)
    lines.append(f".ic v(xana.hist_p)={positive} v(xana.hist_n)={negative}")
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 0.1n {stop:.4e} 0 0.5n",
              f"wrdata {output} " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """ngspice start-up file: one thread and the kit's compiled models."""
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        if not (osdi / name).is_file():
            raise RuntimeError(f"kit model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def start(folder, name, text):
    """Start ngspice on one deck in a folder that run_all has set up; returns the process and its paths.

    The start-up file is written once, by run_all, before any deck starts. Writing it again for
    each deck let ngspice runs already started read a half-written file and lose the kit's models.
    """
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise RuntimeError(f"{folder} has no .spiceinit: start decks through run_all")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    process.log_handle = handle
    return process, log


def finish(process, log, output):
    """Wait for a run and fail loudly if ngspice failed or wrote no data."""
    status = process.wait()
    process.log_handle.close()
    text = Path(log).read_text(errors="replace")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "timestep too small"):
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise RuntimeError(f"ngspice failed in {log}: {line.strip()}")
    if status != 0:
        raise RuntimeError(f"ngspice exited with status {status}, see {log}")
    if not Path(output).is_file():
        raise RuntimeError(f"ngspice wrote no {output}, see {log}")


def run_all(folder, decks):
    """Run decks {name: (text, output)} side by side, one thread each."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    running = {name: start(folder, name, text) + (output,) for name, (text, output) in decks.items()}
    failures = []
    for name, (process, log, output) in running.items():
        try:
            finish(process, log, Path(folder) / output)
        except RuntimeError as error:
            failures.append(str(error))
    if failures:
        raise RuntimeError("; ".join(failures))
