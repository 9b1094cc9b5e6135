"""The tones bench: a passband tone and an alias tone through the whole converter.

Each tone is applied alone at -1 dBFS. The model's rejection of the same two tones comes from
block decks that run beside the whole-circuit ones at the same corner, and model_gap_db holds it
against the transistors'. Its eight measured outputs come from two decks run side
by side, four each, so that no deck runs long. In each deck frame 0 samples, frames 1 and 2 warm
up a history preset by .ic to the steady state, and frames 3 to 6 are measured; the second deck
runs the tone four frames further on. The start phase puts the first measured output at the
positive peak of the 312.5 kHz output, so the eight outputs run down to the negative peak and
both signs are converted.
"""

import cmath
import math

import numpy as np

from camshare import bank, blocks, deck, frames, measure, model, wave

PASSBAND = 312.5e3
ALIAS = 5.3125e6
OUTPUT_ALIAS = 312.5e3            # where both tones land at 5 MS/s
AMPLITUDE = measure.FULL_SCALE / 2 * 10 ** (-1 / 20)   # differential peak, -1 dBFS
FIRST, LAST = 3, 6                # measured frames of each deck
PARTS = 2                         # decks a tone, each measuring FIRST to LAST
STOP = frames.falling(LAST + 1, 0)
HELD_READ = 0.1e-9                # before F4
POWER_SOURCES = {"vdd": "v(vdd)", "vrefp_src": "v(vrefp_s)", "vrefn_src": "v(vrefn_s)", "vcm_src": "v(vcm_s)"}
BITS = [f"v(dout{bit})" for bit in range(6, -1, -1)]
SAVES = (["v(xana.line_a_p)", "v(xana.line_a_n)", "v(xana.line_b_p)", "v(xana.line_b_n)",
          "v(dvalid)", "v(dbank)", "v(clk_s)", "i(vclk)"] + BITS
         + list(POWER_SOURCES.values()) + [f"i({name})" for name in POWER_SOURCES])


def held_phasor(frequency, frame):
    """Steady-state held value converted in a frame, for a unit cosine input of phase 0."""
    omega = 2 * math.pi * frequency
    taps = sum(cmath.exp(1j * omega * t) for t in frames.sample_times(frame - 1)) * measure.FIR_WEIGHT
    return taps / (1 - measure.IIR_COEFF * cmath.exp(-1j * omega * frames.FRAME))


def start_phase(frequency):
    """Input phase (rad) of cos(2 pi f t + phase) that peaks the ideal output at frame FIRST."""
    return -cmath.phase(held_phasor(frequency, FIRST))


def part_phase(frequency, part):
    """Start phase of deck part, which runs the tone (LAST - FIRST + 1) frames a part further on."""
    if part not in range(PARTS):
        raise ValueError(f"part must be 0 to {PARTS - 1}, not {part!r}")
    return start_phase(frequency) + 2 * math.pi * frequency * (LAST - FIRST + 1) * part * frames.FRAME


def steady_held(frequency, phase):
    """Ideal steady-state history at the end of frame 0, for the history preset."""
    return AMPLITUDE * (cmath.exp(1j * phase) * held_phasor(frequency, 0)).real


def ideal_outputs(frequency):
    """The ideal filter's eight measured outputs, from the steady state that the presets give."""
    phase = start_phase(frequency)
    count = FIRST + PARTS * (LAST - FIRST + 1)
    return measure.ideal_filter(input_samples(frequency, phase, count - 1),
                                steady_held(frequency, phase))[FIRST - 1:count - 1]


def input_samples(frequency, phase, count):
    """Differential source values at the end of each sample, frames 0 to count - 1."""
    return np.array([[AMPLITUDE * math.cos(2 * math.pi * frequency * t + phase)
                      for t in frames.sample_times(frame)] for frame in range(count)])


def sources(frequency, phase):
    """The two input sources, cos written as ngspice's sin with 90 degrees more phase."""
    degrees = math.degrees(phase + math.pi / 2)
    half = AMPLITUDE / 2
    return [f"vsrcp srcp 0 sin({{vcm}} {half:.6f} {frequency:.9g} 0 0 {degrees:.6f})",
            f"vsrcn srcn 0 sin({{vcm}} {-half:.6f} {frequency:.9g} 0 0 {degrees:.6f})"]


def held_value(record, frame):
    """Held differential voltage of the frame's converting bank, just before F4."""
    bank = frames.converting_bank(frame)
    at = frames.falling(frame, 4) - HELD_READ
    return (wave.value_at(record, f"v(xana.line_{bank}_p)", at)
            - wave.value_at(record, f"v(xana.line_{bank}_n)", at))


def read_code(record, at, bank, frame):
    """The code on DOUT at time at, with DVALID high and DBANK naming bank ('a' or 'b')."""
    vdd_half = float(np.median(record["v(vdd)"])) / 2
    if wave.value_at(record, "v(dvalid)", at) < vdd_half:
        raise RuntimeError(f"frame {frame}: DVALID is low where a code is due")
    if (wave.value_at(record, "v(dbank)", at) > vdd_half) != (bank == "b"):
        raise RuntimeError(f"frame {frame}: DBANK does not name bank {bank.upper()}")
    code = 0
    for name in BITS:
        code = 2 * code + (wave.value_at(record, name, at) > vdd_half)
    return code


def read_frames(record):
    """Held differential voltage before F4 and the code of each measured frame."""
    held, codes = [], []
    for frame in range(FIRST, LAST + 1):
        held.append(held_value(record, frame))
        codes.append(read_code(record, frames.rising(frame, 11), frames.converting_bank(frame), frame))
    return np.array(held), np.array(codes)


def both_signs(codes, name):
    """Fail unless both values of b6 occur, so both halves of the range are converted."""
    if not (np.any(codes >= measure.MID_CODE) and np.any(codes < measure.MID_CODE)):
        raise RuntimeError(f"{name}: the measured codes never change b6 ({codes.tolist()}), "
                           "so one half of the range was not converted")


def frame_power(record, names):
    start, stop = frames.falling(FIRST, 0), frames.falling(LAST + 1, 0)
    return sum(measure.average_power(record["time"], record[POWER_SOURCES.get(name, "v(clk_s)")],
                                     record[f"i({name})"], start, stop) for name in names)


def read_parts(parts):
    """Held values and codes of the eight outputs from the records of one tone's decks."""
    if len(parts) != PARTS:
        raise RuntimeError(f"{len(parts)} records where {PARTS} decks were run")
    readings = [read_frames(record) for record in parts]
    return (np.concatenate([held for held, _ in readings]),
            np.concatenate([codes for _, codes in readings]))


def figures(records):
    """All figures of the bench from the records {'pass': [part 0, part 1], 'alias': [...]}."""
    result, held, codes, ideal = {}, {}, {}, {}
    output_times = [frames.falling(FIRST + index, 4) for index in range(PARTS * (LAST - FIRST + 1))]
    for name, frequency in (("pass", PASSBAND), ("alias", ALIAS)):
        held[name], codes[name] = read_parts(records[name])
        ideal[name] = ideal_outputs(frequency)
    # The alias tone reaches the quantizer 24 dB down, a few LSB around mid code, so only the
    # passband tone is held to converting both signs.
    both_signs(codes["pass"], "pass")
    amplitude = {name: measure.sine_fit(output_times, held[name], OUTPUT_ALIAS)[0] for name in held}
    ideal_amplitude = {name: measure.sine_fit(output_times, ideal[name], OUTPUT_ALIAS)[0] for name in ideal}
    result["reject_db"] = measure.rejection_db(amplitude["pass"], amplitude["alias"])
    result["ideal_reject_db"] = measure.rejection_db(ideal_amplitude["pass"], ideal_amplitude["alias"])

    # gain and offset from the large tone, held for both
    gain, offset = measure.fit_gain_offset(codes["pass"], ideal["pass"])
    result["code_err_lsb"] = max(measure.code_error(codes[name], ideal[name], gain, offset)
                                 for name in codes)
    result["gain_err_pct"] = 100 * (gain - 1)
    result["offset_lsb"] = offset

    parts = [part for parts in records.values() for part in parts]
    heaviest = max(parts, key=lambda part: frame_power(part, POWER_SOURCES))
    result["power_uw"] = 1e6 * frame_power(heaviest, POWER_SOURCES)
    # each source's share of that record, for the datasheet
    for name in POWER_SOURCES:
        result[f"power_{name.removesuffix('_src')}_uw"] = 1e6 * frame_power(heaviest, [name])
    result["clock_source_uw"] = 1e6 * max(frame_power(part, ["vclk"]) for parts in records.values() for part in parts)
    return result, codes


def main():
    folder, header, netlist, ratio, common = blocks.signoff_circuit()
    decks = {}
    for name, frequency in (("pass", PASSBAND), ("alias", ALIAS)):
        for part in range(PARTS):
            phase = part_phase(frequency, part)
            text = deck.whole_circuit(f"camshare tones, {frequency:g} Hz, part {part}", header, netlist,
                                      {"force": 0, "fcode": 64, "trim": bank.fused_code()},
                                      sources(frequency, phase), STOP, SAVES, f"{name}{part}.txt", common,
                                      ratio * steady_held(frequency, phase))
            decks[f"{name}{part}"] = (text, f"{name}{part}.txt")
    block_texts = blocks.decks(header, netlist, common)
    decks.update({name: (text, f"{name}.log") for name, text in block_texts.items()})
    deck.run_all(folder, decks)
    logs = {name: (folder / f"{name}.log").read_text(errors="replace") for name in block_texts}
    parameters = model.Parameters(blocks.parameters(logs, netlist), model.corner_inputs())
    records = {name: [wave.read_wrdata(folder / f"{name}{part}.txt", SAVES) for part in range(PARTS)]
               for name in ("pass", "alias")}
    result, codes = figures(records)
    for line in parameters.describe():
        print(line)
    result["model_reject_db"] = model.reject_db(parameters, PASSBAND, ALIAS, OUTPUT_ALIAS)
    result["model_gap_db"] = abs(result["model_reject_db"] - result["reject_db"])
    for name in codes:
        print(f"{name} codes: {' '.join(str(code) for code in codes[name])}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "tones")
