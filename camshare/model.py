"""The converter's model: the charge equations of the two banks, their shared history and the SAR.

Charges are differential, in fC (fF times V). In its conversion frame n, bank X shares

    y(n) = [sum_m C_m s_m + c_X r_X + C_H y(n - 1)] / T_X

where C_m is unit m's sampling capacitance, s_m what it brings of its sample (kT/C and settling
aside, the bank's net level after S_k's injection as it opens and its take-back as it closes
for the share, from the share runs, plus the unit's own departure from the bank's mean, from
the taps runs), c_X r_X the charge that the line reset leaves
(a 17th tap), C_H the history and T_X everything that shares. H_X opens, so the bank and its
line hold Q = T'_X y, and the SAR compares Q with the DAC steps W_j of its groups and of the
LSB section through the bridge, each step 0.8 V on the groups' bottom plates (VCM-based
switching). Banks alternate, A in odd frames.
"""

import math

import numpy as np

from camshare import bank, blocks, deck, frames, measure, trim

BOLTZMANN = 1.380649e-23
MIM_MATCH = 0.01                  # cap_cmim: sigma of C is 1 % / sqrt(area in um2)
UNIT_AREA = 16.0                  # um2 of a 4 x 4 um unit
DAC_STEP_LSB = 32                 # the DAC settling bench steps the 8-unit group
SETTLE_STEP = 0.8                 # V, largest differential step of the sampling bench
STEPS = ("8", "4", "2", "L4", "L2", "L1")   # DAC steps after b6 to b1
LINE_A_CODE = 4                   # line A's trim capacitors, tied on
SEEDS = range(1, 201)
AMPLITUDE = measure.FULL_SCALE / 2 * 10 ** (-1 / 20)   # differential peak, -1 dBFS


class Bank:
    """One bank's capacitances (fF), averaged over the p and n sides."""

    def __init__(self, caps, name):
        self.name = name
        self.top = np.array(caps[f"top_{name}"], dtype=float)
        held, share = np.asarray(caps[f"held_{name}"], float), np.asarray(caps[f"share_{name}"], float)
        # line A is tied to one code, line B has its own by code
        self.held = np.full(16, float(held)) if held.ndim == 0 else held.copy()
        self.share = np.full(16, float(share)) if share.ndim == 0 else share.copy()
        self.node = float(caps[f"node_{name}"])
        self.lsb = float(caps[f"lsb_{name}"])
        self.bridge = float(caps[f"bridge_{name}"])
        self.main = np.array([caps[f"group_{name}{group}_main"] for group in blocks.GROUPS]
                             + [caps[f"lsb_{name}{group}_main"] for group in blocks.LSB_GROUPS], dtype=float)
        self.lsb_part = np.array([caps[f"group_{name}{group}_lsb"] for group in blocks.GROUPS]
                                 + [caps[f"lsb_{name}{group}_lsb"] for group in blocks.LSB_GROUPS], dtype=float)

    def copy(self):
        other = Bank.__new__(Bank)
        other.__dict__ = {key: (value.copy() if isinstance(value, np.ndarray) else value)
                          for key, value in self.__dict__.items()}
        return other

    def weights(self, vref):
        """Charge of each DAC step: the main node's part and the LSB node's part through the bridge."""
        return vref * (self.main + self.bridge / self.lsb * self.lsb_part)

    def node_charge(self):
        """Capacitance that turns the comparator's input voltage into charge on the held node."""
        return self.node - self.bridge**2 / self.lsb


class Parameters:
    """Everything the model takes from the block benches at one corner."""

    def __init__(self, found, corner):
        self.caps = found["caps"]
        self.mims = found["mims"]
        self.banks = {name: Bank(self.caps, name) for name in "ab"}
        self.unit_mim = float(self.caps["unit_mim"])
        levels, held = found["tap_levels"], found["tap_held"]
        if len(levels) < 3:
            raise RuntimeError("the tap weights need three or more levels")
        # held(x) = p3 x^3 + ... + p0 for each slot, exact through the levels
        self.tap_poly = np.array([np.polyfit(levels, held[:, slot], len(levels) - 1) for slot in range(blocks.UNITS)])
        self.residue_levels, residue_a, residue_b = found["residue"]
        order = np.argsort(self.residue_levels)
        self.residue_levels = self.residue_levels[order]
        self.residue = {"a": residue_a[order], "b": residue_b[order]}
        # The share runs give what bank A holds after one share at its own code; times the taps
        # deck's own share capacitance, less its line's residue, over sum(C_m) it is the level that
        # each unit brings, S_k's injection net of its take-back. The deck's history node lacks the
        # analog top's wire and bank B's H_X, so T_A would give the units about 1 % too much.
        share_levels, share_held = found["share_levels"], found["share_held"]
        if len(share_levels) < 3:
            raise RuntimeError("the bank's share needs three or more levels")
        units = self.banks["a"].top.sum()
        residue = (self.caps["taps_held"] - units) * np.interp(share_levels, self.residue_levels, self.residue["a"])
        self.share_poly = np.polyfit(share_levels, (share_held * self.caps["taps_share"] - residue) / units,
                                     len(share_levels) - 1)
        self.settle = found["sample_settle_lsb"] * measure.LSB / SETTLE_STEP
        self.dac_settle = found["dac_settle_lsb"] / DAC_STEP_LSB
        self.comparator_noise = found["comparator_noise_uv"] * 1e-6
        # Each slot's response against the mean of the 16 at each frequency. The AC run is
        # small-signal at VCM, where the switches are weakest, so its response common to every
        # slot is left to the taps and alias decks; what differs slot by slot is the path
        # through each unit's bottom group. Bank A's stand for bank B's.
        frequencies, response = found["response"]
        self.response_frequencies = np.concatenate([[0.0], frequencies])
        self.response = np.concatenate([np.ones((blocks.UNITS, 1)), response / response.mean(axis=0)], axis=1)
        self.temp = float(corner["temp"])
        self.vref = float(corner["vrefp"]) - float(corner["vrefn"])

    def describe(self):
        """Every parameter with its value and the block run it came from."""
        caps = self.caps
        lines = [f"caps_tops: unit MIM {self.unit_mim:.3f} fF; sampling capacitance of each unit, bank A "
                 + " ".join(f"{value:.3f}" for value in caps["top_a"]) + " fF, bank B "
                 + " ".join(f"{value:.3f}" for value in caps["top_b"]) + " fF"]
        for name in "ab":
            one_bank = self.banks[name]
            code = LINE_A_CODE if name == "a" else bank.fused_code()
            lines.append(f"caps_share: bank {name.upper()} shares {one_bank.share[code]:.2f} fF, holds "
                         f"{one_bank.held[code]:.2f} fF after H opens (history {one_bank.share[code] - one_bank.held[code]:.2f} fF, "
                         f"line side {one_bank.held[code] - one_bank.top.sum():.2f} fF) at code {code}")
            lines.append(f"caps_convert: bank {name.upper()} node {one_bank.node:.2f} fF, LSB node {one_bank.lsb:.2f} fF, "
                         f"bridge {one_bank.bridge:.3f} fF, DAC steps "
                         + " ".join(f"{step} {value:.2f}" for step, value in zip(STEPS, one_bank.weights(self.vref)))
                         + f" fC, LSB section {self.lsb_weight(name):.4f} of its weight against the group of 8")
        lines.append("caps_share: line B by trim code, held " + " ".join(f"{value:.2f}" for value in caps["held_b"]) + " fF")
        lines.append(f"caps_taps: the taps deck's line shares {caps['taps_share']:.2f} fF and holds "
                     f"{caps['taps_held']:.2f} fF, against bank A's {self.banks['a'].share[LINE_A_CODE]:.2f} and "
                     f"{self.banks['a'].held[LINE_A_CODE]:.2f} fF on the analog top")
        lines.append("taps, share: the level each unit brings over the input level, "
                     + ", ".join(f"{np.polyval(self.share_poly, level) / level:.5f} at {level:g} V" for level in blocks.TAP_LEVELS))
        lines.append(f"taps: held voltage over input level at {', '.join(f'{level:g}' for level in blocks.TAP_LEVELS)} V, "
                     "slot by slot: " + "; ".join(" ".join(f"{self.tap_gain(slot, level):.5f}" for level in blocks.TAP_LEVELS)
                                                 for slot in range(blocks.UNITS)))
        for name in "ab":
            lines.append(f"line_reset: line {name.upper()} keeps " + ", ".join(
                f"{1e3 * value:.4f} mV at {level:g} V" for level, value in zip(self.residue_levels, self.residue[name])))
        lines.append(f"sampling: settling leaves {self.settle:.3e} of a step")
        lines.append(f"dac_settle: a step lacks {self.dac_settle:.3e} of itself at the strobe")
        lines.append(f"comparator_noise: {1e6 * self.comparator_noise:.1f} uV rms at the comparator input, an estimate "
                     "from .noise through the integration bandwidth (ngspice has no periodic noise analysis), "
                     f"{1e6 * self.comparator_noise * self.banks['a'].node_charge() / self.banks['a'].top.sum():.1f} uV "
                     "referred to the input of bank A")
        for frequency in (5e6, 40e6, 75e6):
            response = self.slot_response(frequency)
            lines.append(f"response: at {frequency / 1e6:g} MHz each slot samples " + " ".join(
                f"{abs(value):.5f}/{math.degrees(np.angle(value)):.3f}" for value in response) + " (amplitude/degrees)")
        lines.append(f"kT/C at {self.temp:g} C; MIM mismatch {100 * MIM_MATCH:g} %/sqrt(um2) on "
                     f"{sum(1 for mim in self.mims if classify(mim) is not None)} of the array's {len(self.mims)} MIMs")
        return lines

    def slot_response(self, frequency):
        """Each slot's sampling response at a frequency, against the mean of the 16."""
        if not 0 <= frequency <= self.response_frequencies[-1]:
            raise ValueError(f"{frequency:g} Hz is outside the response runs (0 to {self.response_frequencies[-1]:g} Hz)")
        return np.array([np.interp(frequency, self.response_frequencies, row.real)
                         + 1j * np.interp(frequency, self.response_frequencies, row.imag) for row in self.response])

    def lsb_weight(self, name):
        """The LSB section's steps over the group of 8's, against 7/32."""
        weights = self.banks[name].weights(self.vref)
        return float(weights[3:].sum() / weights[0] * 32 / 7)

    def tap_gain(self, slot, level):
        return float(np.polyval(self.tap_poly[slot], level) / level)


# mismatch

def classify(mim):
    """What a MIM of the array is, by its two nodes: (kind, bank or None, index or None)."""
    plus, minus, _ = mim
    nodes = {plus, minus}
    names = sorted(nodes)
    for node in names:
        if node.startswith(("ta", "tb")) and node[2:].split("_")[0].isdigit():
            other = (nodes - {node}).pop()
            return ("unit", node[1], (int(node[2:].split("_")[0]), other.split("_")[0]))
    if nodes & {"la_p", "la_n", "lb_p", "lb_n"}:
        line = (nodes & {"la_p", "la_n", "lb_p", "lb_n"}).pop()
        other = (nodes - {line}).pop()
        return ("finger", line[1], other.split("_")[0])
    if nodes & {"lsb_p", "lsb_n"} and nodes & {"cmp_p", "cmp_n"}:
        return ("bridge", None, None)
    if nodes & {"lsb_p", "lsb_n"}:
        other = (nodes - {"lsb_p", "lsb_n"}).pop()
        return ("lsb", None, other.split("_")[0])
    if nodes & {"hist_p", "hist_n"}:
        return ("history", None, None)
    for node in names:
        if node.startswith(("tra", "trb")):
            return ("trim", node[2], int(node[3:].split("_")[0]))
    if nodes == {"vss"}:
        return None
    raise RuntimeError(f"a MIM of the array between {plus} and {minus} has no place in the model")


def step_index(bottom, bank_name):
    """Index in STEPS of a group's bottom node (ba8, bl4, ...), or None for fixed units."""
    if bottom.startswith(f"b{bank_name}") and bottom[2:] in blocks.GROUPS:
        return list(blocks.GROUPS).index(bottom[2:])
    if bottom.startswith("bl") and bottom[2:] in blocks.LSB_GROUPS:
        return len(blocks.GROUPS) + list(blocks.LSB_GROUPS).index(bottom[2:])
    return None


def draw(parameters, rng):
    """Both banks with every MIM drawn once. Each side's MIM moves the p-n average by half."""
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    for mim in parameters.mims:
        kind = classify(mim)
        if kind is None:
            continue
        area = mim[2]
        delta = 0.5 * rng.normal() * MIM_MATCH / math.sqrt(area) * parameters.unit_mim * area / UNIT_AREA
        what, name, index = kind
        if what in ("unit", "finger"):
            # a unit or a line-side DAC capacitor: on the shared and converting node, and in its group
            one = banks[name]
            if what == "unit":
                slot, bottom = index
                one.top[slot] += delta
            else:
                bottom = index
            one.held += delta
            one.share += delta
            one.node += delta
            step = step_index(bottom, name)
            if step is not None:
                one.main[step] += delta
        elif what == "lsb":
            step = step_index(index, "l")
            for one in banks.values():
                one.lsb += delta
                if step is not None:
                    one.lsb_part[step] += delta
        elif what == "bridge":
            for one in banks.values():
                one.bridge += delta
                one.lsb += delta
                one.node += delta
        elif what == "history":
            for one in banks.values():
                one.share += delta
        elif what == "trim":
            codes = np.arange(16)
            on = ((LINE_A_CODE >> index) & 1) * np.ones(16) if name == "a" else (codes >> index) & 1
            banks[name].held += delta * on
            banks[name].share += delta * on
    return banks


# the converter

class Converter:
    """The model at one draw of the capacitances and one trim code of line B."""

    def __init__(self, parameters, banks, code, noise=True):
        if code not in range(16):
            raise ValueError(f"trim code must be 0 to 15, not {code!r}")
        self.parameters = parameters
        self.banks = banks
        self.code = code
        self.noise = noise
        self.codes = {"a": LINE_A_CODE, "b": code}

    def share(self, name):
        return self.banks[name].share[self.codes[name]]

    def held(self, name):
        return self.banks[name].held[self.codes[name]]

    def history(self, name):
        return self.share(name) - self.held(name)

    def line(self, name):
        return self.held(name) - self.banks[name].top.sum()

    def sampled(self, name, levels):
        """Charge that the 16 units of a bank bring to the share, for their input levels [..., 16]."""
        one = self.banks[name]
        levels = np.asarray(levels, dtype=float)
        poly = self.parameters.tap_poly
        taps = np.stack([np.polyval(poly[slot], levels[..., slot]) for slot in range(blocks.UNITS)], axis=-1)
        mean = np.polyval(poly.mean(axis=0), levels)
        held = np.polyval(self.parameters.share_poly, levels) + taps - mean
        return np.sum(one.top * held * (1 - self.parameters.settle), axis=-1)

    def residue(self, name, level):
        return self.line(name) * np.interp(level, self.parameters.residue_levels, self.parameters.residue[name])

    def kt(self):
        return BOLTZMANN * (self.parameters.temp + 273.15) * 1e15   # fF V^2, so sqrt(kt C) is in fC

    # DC transfer

    def steady_charges(self, level):
        """Charge that each bank holds at a DC level, with the history shared between them."""
        sums = {name: self.sampled(name, np.full(blocks.UNITS, level)) + self.residue(name, level) for name in "ab"}
        t_a, t_b = self.share("a"), self.share("b")
        h_a, h_b = self.history("a"), self.history("b")
        y_a = (sums["a"] / t_a + h_a * sums["b"] / (t_a * t_b)) / (1 - h_a * h_b / (t_a * t_b))
        y_b = (sums["b"] + h_b * y_a) / t_b
        return {"a": self.held("a") * y_a, "b": self.held("b") * y_b}

    def forced_residue(self, name, charge, fcode):
        """Residue in LSB at the comparator node with the DAC forced to fcode, as the bank bench reads it."""
        signs = np.array([1 if (fcode >> (6 - step)) & 1 else -1 for step in range(len(STEPS))])
        dac = float(np.sum(signs * self.banks[name].weights(self.parameters.vref)))
        return measure.residue_lsb(charge, charge - dac, measure.force_threshold(fcode))[0]

    def bank_differences(self):
        """A - B in LSB at +90 % and at -90 % of full scale, the trim's two readings."""
        result = []
        for level, fcode in ((bank.LEVEL, bank.FCODES["plus"]), (-bank.LEVEL, bank.FCODES["minus"])):
            charges = self.steady_charges(level)
            result.append(self.forced_residue("a", charges["a"], fcode) - self.forced_residue("b", charges["b"], fcode))
        return tuple(result)

    # conversion of a record

    def run(self, source, count, rng=None, quantize=True, history=0.0):
        """Outputs of frames 1 to count for an input source(times) -> differential volts.

        With quantize, the codes; else the held charge (fC) on the comparator node before the
        conversion, every group at VCM. source may return an extra leading axis (several inputs
        at once). history is the differential history voltage before frame 1.
        """
        if self.noise and rng is None:
            raise ValueError("a noisy run needs its own random generator")
        start = history
        history = None
        outputs = []
        for frame in range(1, count + 1):
            name = frames.converting_bank(frame)
            one = self.banks[name]
            times = np.array(frames.sample_times(frame - 1))
            levels = source.through(times, self.parameters.slot_response) if isinstance(source, Tones) else source(times)
            charge = self.sampled(name, levels)
            if self.noise:
                charge = charge + rng.normal(size=charge.shape) * np.sqrt(2 * self.kt() * one.top.sum())
            reset_level = source(np.array([frames.falling(frame, 0) + frames.HALF]))[..., 0]
            charge = charge + self.residue(name, reset_level)
            if self.noise:
                charge = charge + rng.normal(size=charge.shape) * np.sqrt(2 * self.kt() * self.line(name))
            if history is None:
                history = np.zeros_like(charge) + start
            held = (charge + self.history(name) * history) / self.share(name)
            if self.noise:
                held = held + rng.normal(size=held.shape) * np.sqrt(2 * self.kt() / self.share(name))
            history = held
            node = self.held(name) * held
            if self.noise:
                # the comparator and LSB node resets
                node = node + rng.normal(size=node.shape) * np.sqrt(2 * self.kt() * (one.node - self.held(name)))
            outputs.append(self.convert(name, node, rng) if quantize else node)
        return np.stack(outputs, axis=-1)

    def convert(self, name, node, rng):
        """The SAR's code for the held charge node, VCM-based, b6 free."""
        weights = self.banks[name].weights(self.parameters.vref)
        noise = self.parameters.comparator_noise * self.banks[name].node_charge()
        code = np.zeros(node.shape, dtype=int)
        dac = np.zeros_like(node)
        late = np.zeros_like(node)
        for bit in range(measure.BITS):
            seen = node - dac + late
            if self.noise:
                seen = seen + rng.normal(size=node.shape) * noise
            decision = seen > 0
            code = 2 * code + decision
            if bit < len(STEPS):
                step = np.where(decision, 1.0, -1.0) * weights[bit]
                dac = dac + step
                late = self.parameters.dac_settle * step
        return code


# figures

class Tones:
    """Cosines of one amplitude, one input each, or a lone cosine with single.

    Called on times it gives the input itself. through() gives what units sampling at those
    times hold, each through its own complex response at each tone's frequency.
    """

    def __init__(self, frequencies, amplitude, phase=0.0, single=False):
        self.frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        self.amplitude = amplitude
        self.phase = phase
        self.single = single

    def phasors(self, times):
        omega = 2 * math.pi * self.frequencies
        return self.amplitude * np.exp(1j * (np.multiply.outer(omega, np.asarray(times, dtype=float)) + self.phase))

    def __call__(self, times):
        values = self.phasors(times).real
        return values[0] if self.single else values

    def through(self, times, response):
        weights = np.array([response(frequency) for frequency in self.frequencies])
        values = (weights * self.phasors(times)).real
        return values[0] if self.single else values


def tone(frequency, amplitude, phase=0.0):
    return Tones(frequency, amplitude, phase, single=True)


def tones(frequencies, amplitude):
    return Tones(frequencies, amplitude)


def output_times(count):
    return np.array([frames.falling(frame, 4) for frame in range(1, count + 1)])


def held_amplitude(converter, frequencies, output, warm=12, measured=64):
    """Amplitude of the held charge (LSB) of each tone at the output frequency, bank image fitted apart."""
    values = converter.run(tones(frequencies, AMPLITUDE), warm + measured, quantize=False)
    times = output_times(warm + measured)[warm:]
    values = values[..., warm:]
    omega = 2 * math.pi * output * times
    alternate = (-1.0) ** np.arange(measured)
    basis = np.column_stack([np.cos(omega), np.sin(omega), alternate * np.cos(omega), alternate * np.sin(omega),
                             np.ones(measured), alternate])
    solution, *_ = np.linalg.lstsq(basis, np.moveaxis(values, -1, 0).reshape(measured, -1), rcond=None)
    return np.hypot(solution[0], solution[1]).reshape(values.shape[:-1])


def alias_frequencies(edge):
    return [k * 5e6 + edge * 78.125e3 for k in range(1, 16)]


def rejection(converter):
    """Rejection (dB) of every alias k x 5 MHz +- 78.125 kHz against the 78.125 kHz tone: (upper, lower)."""
    amplitudes = held_amplitude(converter, [78.125e3] + alias_frequencies(1) + alias_frequencies(-1), 78.125e3)
    values = 20 * np.log10(amplitudes[0] / amplitudes[1:])
    return values[:15], values[15:]


SNDR_OUTPUTS = 1024
SNDR_CYCLES = 205                 # 1.00098 MHz, coherent in 1024 outputs
SNDR_TONE = SNDR_CYCLES * 5e6 / SNDR_OUTPUTS
SNDR_WARM = 16


def sndr(converter, rng):
    """SNDR (dB) of the codes of a -1 dBFS tone near 1 MHz, and the fitted code gain against the ideal filter."""
    count = SNDR_WARM + SNDR_OUTPUTS
    codes = converter.run(tone(SNDR_TONE, AMPLITUDE), count, rng)[SNDR_WARM:]
    times = output_times(count)[SNDR_WARM:]
    ideal = measure.ideal_filter(np.array([AMPLITUDE * np.cos(2 * math.pi * SNDR_TONE * np.array(frames.sample_times(frame)))
                                           for frame in range(count)]))[SNDR_WARM:]
    fitted = measure.sine_fit(times, codes.astype(float), SNDR_TONE)[0] * measure.LSB
    return measure.sndr_db(times, codes.astype(float), SNDR_TONE), fitted / measure.sine_fit(times, ideal, SNDR_TONE)[0]


def trimmed(parameters, banks):
    """Line B's code that camshare/trim.py's search finds on this draw, and its readings."""
    return trim.search(lambda code: Converter(parameters, banks, code, noise=False).bank_differences())


def draw_figures(parameters, banks, rng):
    """Trim, rejection and SNDR of one draw of the capacitances; rng also gives the noise."""
    code, measured = trimmed(parameters, banks)
    upper, lower = rejection(Converter(parameters, banks, code, noise=False))
    value, gain = sndr(Converter(parameters, banks, code), rng)
    return {"code": code, "bank_lsb": trim.worst(*measured[code]), "upper": upper, "lower": lower,
            "sndr": value, "gain": gain}


def seed_figures(parameters, seed):
    rng = np.random.default_rng(seed)
    return draw_figures(parameters, draw(parameters, rng), rng)


def nominal_figures(parameters):
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    result = draw_figures(parameters, banks, np.random.default_rng(0))
    result["quiet_sndr"], _ = sndr(Converter(parameters, banks, result["code"], noise=False), None)
    return result


def reject_db(parameters, passband, alias, output):
    """Rejection of one tone against another on the model without mismatch at the fused code, as tones reads it."""
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    converter = Converter(parameters, banks, bank.fused_code(), noise=False)
    amplitudes = held_amplitude(converter, [passband, alias], output)
    return float(20 * np.log10(amplitudes[0] / amplitudes[1]))


def corner_inputs():
    """Temperature and references of the corner that signoff runs the bench at."""
    return {name: deck.environment(f"SIGNOFF_{name.upper()}") for name in ("temp", "vrefp", "vrefn")}


def main():
    folder, header, netlist, ratio, common = blocks.signoff_circuit()
    logs = blocks.run(folder, header, netlist, common)
    parameters = Parameters(blocks.parameters(logs, netlist), corner_inputs())
    for line in parameters.describe():
        print(line)

    nominal = nominal_figures(parameters)
    print(f"without mismatch: trim code {nominal['code']}, bank difference {nominal['bank_lsb']:.4f} LSB")
    for k, (upper, lower) in enumerate(zip(nominal["upper"], nominal["lower"]), start=1):
        print(f"without mismatch: alias k = {k:2d}: {upper:.2f} dB at +78.125 kHz, {lower:.2f} dB at -78.125 kHz")
    results = [seed_figures(parameters, seed) for seed in SEEDS]
    worst_upper = np.array([np.min(result["upper"]) for result in results])
    worst_both = np.array([min(np.min(result["upper"]), np.min(result["lower"])) for result in results])
    values = np.array([result["sndr"] for result in results])
    codes = np.array([result["code"] for result in results])
    print(f"over {len(results)} seeds: trim codes {codes.min()} to {codes.max()}, worst bank difference after trim "
          f"{max(result['bank_lsb'] for result in results):.4f} LSB, SNDR median {np.median(values):.2f} dB, "
          f"worst alias median {np.median(worst_upper):.2f} dB")
    figures = {"alias_p5_db": float(np.percentile(worst_upper, 5)),
               "alias_edges_p5_db": float(np.percentile(worst_both, 5)),
               "sndr_db": float(np.min(values)),
               "nominal_sndr_db": nominal["sndr"],
               "nominal_quiet_sndr_db": nominal["quiet_sndr"],
               "nominal_gain_err_pct": 100 * (nominal["gain"] - 1),
               "nominal_alias1_db": float(nominal["upper"][0]),
               "nominal_alias15_db": float(nominal["upper"][14]),
               "nominal_alias_worst_db": float(np.min(nominal["upper"])),
               "lsb_section_weight": parameters.lsb_weight("a")}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "model")
