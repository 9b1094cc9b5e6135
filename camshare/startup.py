"""The start-up bench: the first two outputs after a reset with the clock running.

The history is preset to +0.7 V differential, as a converter stopped mid-swing would leave it,
the input is held at zero, and RST_N is held low for 16 CLK periods. The controller's clear
must bring the history, the lines and the units to VCM, so the first two codes with DVALID
high (frames 1 and 2 after the reset, banks A and B) must read zero input.

The fixture's own reset is shorter than one period, and this bench puts the long reset in its
place. The long reset ends exactly one frame later, so frame n here has the edge times of frame
n + 1 of camshare.frames.
"""

import numpy as np

from camshare import bank, blocks, deck, frames, measure, tones, wave

FIXTURE_RESET = "vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.4n 0 3.5n {vdd})"
RESET_PERIODS = 16
LONG_RESET = (f"vrst rst_n 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 {3.4 + 12.5 * RESET_PERIODS:.1f}n 0 "
              f"{3.5 + 12.5 * RESET_PERIODS:.1f}n {{vdd}})")
SHIFT = 1                         # frames of camshare.frames that the long reset adds
PRESET = 0.7                      # V differential on the history
READ = (1, 2)                     # frames after the reset, banks A and B
STOP = frames.rising(READ[-1] + SHIFT, 11) + frames.HALF
SAVES = tones.SAVES


def bank_of(frame):
    return "a" if frame % 2 else "b"


def long_reset(text):
    """Deck text with the fixture's short reset replaced by the long one."""
    if text.count(FIXTURE_RESET) != 1:
        raise RuntimeError("the fixture's reset line has changed; the start-up bench cannot replace it")
    return text.replace(FIXTURE_RESET, LONG_RESET)


def readings(record):
    """Held value (V) before F4, code and DVALID check of each read frame."""
    vdd_half = float(np.median(record["v(vdd)"])) / 2
    first_valid = frames.rising(READ[0] + SHIFT, 11)
    early = record["time"] < first_valid - frames.SLOT
    if early.sum() < 2:
        raise RuntimeError("the record ends before the first output")
    if float(record["v(dvalid)"][early].max()) > vdd_half:
        raise RuntimeError("DVALID rose before the first conversion after the reset")
    held, codes = [], []
    for frame in READ:
        bank = bank_of(frame)
        at = frames.falling(frame + SHIFT, 4) - tones.HELD_READ
        held.append(wave.value_at(record, f"v(xana.line_{bank}_p)", at)
                    - wave.value_at(record, f"v(xana.line_{bank}_n)", at))
        codes.append(tones.read_code(record, frames.rising(frame + SHIFT, 11), bank, frame))
    return held, codes


def figures(held, codes, ratio):
    """Error of the first outputs, in LSB of the held value, against a zero input."""
    if len(held) != len(READ) or len(codes) != len(READ):
        raise ValueError(f"expected {len(READ)} held values and codes")
    held_lsb = ratio * measure.LSB
    return {"startup_error_lsb": max(abs(value) for value in held) / held_lsb,
            "startup_code_error": max(abs(code - measure.MID_CODE + 0.5) - 0.5 for code in codes)}


def main():
    folder, header, netlist, ratio, common = blocks.signoff_circuit()
    text = deck.whole_circuit("camshare start-up after a long reset", header, netlist,
                              {"force": 0, "fcode": 64, "trim": bank.fused_code()},
                              ["vsrcp srcp 0 {vcm}", "vsrcn srcn 0 {vcm}"], STOP, SAVES,
                              "startup.txt", common, PRESET, hold=False)
    deck.run_all(folder, {"startup": (long_reset(text), "startup.txt")})
    held, codes = readings(wave.read_wrdata(folder / "startup.txt", SAVES))
    for frame, value, code in zip(READ, held, codes):
        print(f"frame {frame} ({bank_of(frame).upper()}): held {1e3 * value:.3f} mV, code {code}")
    for name, value in figures(held, codes, ratio).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "startup")
