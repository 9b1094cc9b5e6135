"""Bank-B trim search on transistors at typical, one for each mismatch seed: `make trim`."""

import concurrent.futures
import hashlib
import math
import shutil
import subprocess
import threading
import tomllib

from camshare import bank, blocks, deck

CONFIG = "signoff/camshare.toml"
CORNER = "tt"
FIGURE = "bank.trimmed_lsb"
CODES = range(16)
BITS = (8, 4, 2, 1)
FOLDER = deck.ROOT / "build/trim"
EXTRACTED = "build/extracted/{cell}.spice"
PROCESSES = 6

# A larger code adds capacitance to line B. The line is reset before sharing and the banks
# share one history, so this raises B's gain: A - B falls at +90 % and rises at -90 %.
# Measured on seed 2, plus - minus went from +0.10 LSB at code 8 to -0.86 LSB at code 12.
# The search stops if the codes it has run say otherwise.
SLOPE = -1


def worst(plus, minus):
    return bank.worst((plus, minus))


def search(evaluate, slope=SLOPE):
    """Best trim code for evaluate(code) -> (A - B at +90 %, A - B at -90 %) in LSB.

    A pure gain difference gives A - B of opposite signs at the two levels, so each trial
    steers on plus - minus, which trim moves and an offset between the banks does not.
    slope is the sign with which plus - minus follows the code. Returns the best code and
    {code: (plus, minus)} in the order the codes were run.
    """
    if slope not in (1, -1):
        raise ValueError(f"slope must be +1 or -1, not {slope!r}")
    measured = {}

    def difference(code):
        if code not in measured:
            measured[code] = _checked(evaluate, code)
            _check_direction(measured, slope)
        return measured[code]

    # binary search, MSB first
    code = 0
    for bit in BITS:
        plus, minus = difference(code | bit)
        # the zero crossing lies at or above this trial
        if slope * (plus - minus) <= 0:
            code |= bit

    # the found code against its neighbours
    for candidate in (code - 1, code, code + 1):
        if candidate in CODES:
            difference(candidate)

    # Uneven steps at a carry can leave a trial away from the crossing the best one, as equal
    # trim switches once did (7 to 8, 11 to 12), so we keep the best code run.
    best = min(measured, key=lambda candidate: (worst(*measured[candidate]), candidate != code))
    return best, measured


def _checked(evaluate, code):
    try:
        values = evaluate(code)
    except Exception as error:
        raise RuntimeError(f"trim code {code}: {error}") from error
    try:
        plus, minus = (float(value) for value in values)
    except (TypeError, ValueError):
        raise ValueError(f"trim code {code}: expected A - B at +90 % and at -90 %, got {values!r}") from None
    if not (math.isfinite(plus) and math.isfinite(minus)):
        raise ValueError(f"trim code {code}: A - B is not a finite number ({plus}, {minus})")
    return plus, minus


def _check_direction(measured, slope):
    low, high = min(measured), max(measured)
    if low == high:
        return
    before, after = (measured[code][0] - measured[code][1] for code in (low, high))
    if not slope * (after - before) > 0:
        expected = "rise" if slope > 0 else "fall"
        raise RuntimeError(f"from trim code {low} to {high}, A - B at +90 % less A - B at -90 % went from "
                           f"{before:+.4f} to {after:+.4f} LSB, where it should {expected}")


# signoff's inputs

def configuration(root=deck.ROOT):
    """Corners by name, the [spice] table and the [[spec]] rows of signoff's configuration."""
    config = tomllib.loads((root / CONFIG).read_text())
    included = config.get("include", [])
    tables = [config] + [tomllib.loads((root / name).read_text())
                         for name in ([included] if isinstance(included, str) else included)]
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}
    specs = [spec for table in tables for spec in table.get("spec", [])]
    library = dict(config["library"])
    library["drawn"] = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    return corners, config.get("spice", {}), library, specs


def seeds(specs):
    """signoff's seeds for the bank row, 1 to its sample count, the same at every corner."""
    counts = {spec.get("samples") for spec in specs if spec.get("figure") == FIGURE}
    if len(counts) != 1:
        raise RuntimeError(f"{CONFIG}: expected one sample count on the rows of {FIGURE}, found {sorted(counts, key=str)}")
    count = counts.pop()
    if not isinstance(count, int) or count < 2:
        raise RuntimeError(f"{CONFIG}: the rows of {FIGURE} draw no mismatch (samples = {count!r})")
    return list(range(1, count + 1))


def header_text(corner, spice, seed, pdk_root):
    """The header that signoff hands a command bench at this corner for this seed, or for a run
    without mismatch where seed is None.

    Keep it line for line as signoff writes it, because the mismatch that a seed draws follows
    the model sections and the seed option. The fuse map is only valid for that draw.
    """
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}"}
    suffix = "" if seed is None else "_mismatch"
    lines = [f"* {corner['name']}" if seed is None else f"* {corner['name']} sample {seed}"]
    lines += [f".lib {models}/corner{name}.lib {section}{suffix}" for name, section in sections.items()]
    lines += [f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
              f".include {models}/sg13g2_bondpad.lib",
              f".option seed={1 if seed is None else seed} {spice.get('options', '')}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    for path in spice.get("include", []):
        path = path.replace("$PDK_ROOT", pdk_root)
        if "$" in path:
            raise RuntimeError(f"{CONFIG}: can't expand {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


# the circuit

def cell_paths(library):
    """Each leaf cell's netlist: a drawn cell's extraction, as signoff simulates it (`make trim`
    writes it with `signoff extract` first), else its schematic."""
    drawn = set(library.get("drawn", []))
    return [EXTRACTED.format(cell=cell) if cell in drawn else library["schematic"].replace("{cell}", cell)
            for cell in library["cells"]]


def circuit(library, root=deck.ROOT):
    """Texts of the leaf cells, the levels above them and the controller, by path."""
    paths = cell_paths(library) + deck.LEVELS
    paths += sorted(str(path.relative_to(root)) for path in (root / "rtl").glob("*.sv"))
    return {path: (root / path).read_text() for path in paths}


def digest(files):
    sha = hashlib.sha256()
    for path, text in files.items():
        sha.update(f"{path}\n{len(text)}\n{text}".encode())
    return sha.hexdigest()[:12]


def commit(root=deck.ROOT):
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except OSError:
        return "no git"
    return f"git HEAD {done.stdout.strip()}" if done.returncode == 0 else "no git"


# the fuse map

def fuse_map(codes, run, figures):
    """Text of design/trim_codes.txt for {seed: code}, seed None being the run without mismatch."""
    lines = ["# Fused bank-B trim code by mismatch seed. Generated by `make trim` (camshare/trim.py);",
             "# run it again rather than editing this file.",
             f"# {run}"]
    lines += [f"# {line}" for line in figures]
    if None not in codes:
        raise ValueError("the fuse map needs the code of the run without mismatch")
    lines.append(f"nominal {codes[None]}")
    lines += [f"{seed} {code}" for seed, code in sorted((seed, code) for seed, code in codes.items() if seed is not None)]
    return "\n".join(lines) + "\n"


# the search on transistors

def search_seed(seed, folder, decks, stop, say):
    def evaluate(code):
        if stop.is_set():
            raise RuntimeError("stopped because another seed failed")
        readings = bank.run(folder, decks[code])[code]
        for line in bank.describe(code, readings):
            say(f"seed {seed} {line}")
        found = bank.differences(readings)
        say(f"seed {seed} code {code}: A - B {found['plus']:+.4f} LSB at +90 %, {found['minus']:+.4f} LSB "
            f"at -90 %, worst {worst(found['plus'], found['minus']):.4f} LSB")
        return found["plus"], found["minus"]

    try:
        return search(evaluate)
    except Exception:
        stop.set()
        raise


def main():
    corners, spice, library, specs = configuration()
    if CORNER not in corners:
        raise RuntimeError(f"{CONFIG}: no corner {CORNER}")
    corner = corners[CORNER]
    # the circuit without mismatch first, for the benches that draw none
    seed_list = [None] + seeds(specs)
    pdk_root = deck.environment("PDK_ROOT")

    # Build every deck now, so that the whole search runs on one circuit even if design/ is
    # edited meanwhile. The files are read again afterwards to catch an edit during the build.
    files = circuit(library)
    cells = "".join(f"* {path}\n{files[path]}\n" for path in cell_paths(library))
    decks = {}
    for seed in seed_list:
        folder = FOLDER / ("nominal" if seed is None else f"seed_{seed}")
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(header_text(corner, spice, seed, pdk_root))
        (folder / "cells.spice").write_text(cells)
        if seed is None:
            # Every seed's presets take the ratio of the circuit without mismatch. A preset's
            # error falls by the IIR coefficient of 1/3 at each share, and the bank bench reads
            # three and four shares on.
            ratio, common = blocks.held_state(folder, folder / "header.spice", folder / "cells.spice",
                                              float(corner["params"]["vcm"]), float(corner["params"]["vrefp"]))
        decks[seed] = {code: bank.decks(folder / "header.spice", folder / "cells.spice", code, ratio, common)
                       for code in CODES}
    if circuit(library) != files:
        raise RuntimeError("the circuit changed while the decks were built; run make trim again")
    run = (f"Searched at {CORNER} ({corner['vdd']} V, {corner['temp']} C), seeds "
           f"{', '.join('none' if seed is None else str(seed) for seed in seed_list)}, circuit sha256 {digest(files)} ({commit()}).")
    print(run, flush=True)

    lock = threading.Lock()

    def say(line):
        with lock:
            print(line, flush=True)

    stop = threading.Event()
    workers = max(1, PROCESSES // len(bank.FCODES))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {seed: pool.submit(search_seed, seed, FOLDER / ("nominal" if seed is None else f"seed_{seed}"),
                                     decks[seed], stop, say)
                   for seed in seed_list}
        concurrent.futures.wait(futures.values())
    failures = [f"seed {seed}: {future.exception()}" for seed, future in futures.items() if future.exception()]
    if failures:
        raise RuntimeError("; ".join(failures))

    codes, figures = {}, []
    for seed, future in futures.items():
        code, measured = future.result()
        codes[seed] = code
        order = ", ".join(str(run_code) for run_code in measured)
        figures.append(f"{'no mismatch' if seed is None else f'seed {seed}'}: code {code}, {worst(*measured[code]):.4f} LSB "
                       f"({worst(*measured[bank.MID_TRIM]):.4f} LSB at code {bank.MID_TRIM}), codes run {order}")
    for line in figures:
        print(line)
    written = bank.TRIM_FILE.with_suffix(".new")
    written.write_text(fuse_map(codes, run, figures))
    written.replace(bank.TRIM_FILE)
    print(f"wrote {bank.TRIM_FILE.relative_to(deck.ROOT)}")


if __name__ == "__main__":
    deck.command(main, "trim")
