"""Whole converter at typical on a 312.5 kHz sine, outside sign-off: `make sim`.

It writes its own typical-corner header and prints the codes beside the
ideal filter and quantizer. Only `signoff run` signs anything off.
"""

from pathlib import Path

from camshare import blocks, deck, measure, tones, wave

CELLS = ["cdac_array", "tgate", "tap_gate", "clock_buffer", "bottom_driver", "strongarm", "switch_driver"]
TYPICAL = {"vdd": 1.2, "vrefp": 1.0, "vrefn": 0.2, "vcm": 0.6}


def header(folder):
    models = Path(deck.environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"
    cells = Path(deck.environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = ["* typical corner"]
    for library, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                             ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")):
        lines.append(f".lib {models / library} {section}")
    lines += [".temp 27", ".param " + " ".join(f"{key}={value}" for key, value in TYPICAL.items())]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(
        "".join(f".include {deck.ROOT / 'design' / cell}.sp\n" for cell in CELLS) + f".include {cells}\n")
    return folder / "header.spice", folder / "cells.spice"


def main():
    folder = deck.ROOT / "build/sim"
    folder.mkdir(parents=True, exist_ok=True)
    head, netlist = header(folder)
    phase = tones.start_phase(tones.PASSBAND)
    _, common = blocks.held_state(folder, head, netlist, TYPICAL["vcm"], TYPICAL["vrefp"])
    text = deck.whole_circuit("camshare make sim, 312.5 kHz at -1 dBFS", head, netlist,
                              {"force": 0, "fcode": 64, "trim": 8},
                              tones.sources(tones.PASSBAND, phase), tones.STOP, tones.SAVES, "sim.txt", common)
    deck.run_all(folder, {"sim": (text, "sim.txt")})
    held, codes = tones.read_frames(wave.read_wrdata(folder / "sim.txt", tones.SAVES))
    ideal = measure.ideal_filter(tones.input_samples(tones.PASSBAND, phase, tones.LAST))[tones.FIRST - 1:]
    print("frame  held (mV)  code  ideal code")
    for frame, (volts, code, expected) in enumerate(zip(held, codes, measure.ideal_codes(ideal)), start=tones.FIRST):
        print(f"{frame:5d}  {1e3 * volts:9.2f}  {code:4d}  {expected:10d}")


if __name__ == "__main__":
    deck.command(main, "sim")
