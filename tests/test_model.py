import unittest

import numpy as np

from camshare import blocks, dynamic, measure, model

UNIT = 25.0
LEVELS = np.array(blocks.TAP_LEVELS)


def ideal_caps(line=0.0):
    """Capacitances of an ideal converter: no parasitics, the plan's history and bridge."""
    caps = {"unit_mim": UNIT}
    bank_total = 16 * UNIT
    for name in "ab":
        caps[f"top_{name}"] = np.full(16, UNIT)
        caps[f"node_{name}"] = bank_total + line + 8 / 3 * UNIT
        caps[f"lsb_{name}"] = (8 + 8 / 3) * UNIT
        caps[f"bridge_{name}"] = 8 / 3 * UNIT
        for group, units in blocks.GROUPS.items():
            caps[f"group_{name}{group}_main"] = units * UNIT
            caps[f"group_{name}{group}_lsb"] = 0.0
        for group, units in blocks.LSB_GROUPS.items():
            caps[f"lsb_{name}{group}_main"] = 0.0
            caps[f"lsb_{name}{group}_lsb"] = units * UNIT
    # line B grows 2 fF a code and meets line A at code 4, where the history gives a = 1/3
    caps["held_a"] = bank_total + line
    caps["share_a"] = 1.5 * (bank_total + line)
    codes = np.arange(16)
    caps["held_b"] = bank_total + line + 2.0 * (codes - 4)
    caps["share_b"] = caps["held_b"] + 0.5 * (bank_total + line)
    caps["taps_held"] = caps["held_a"]
    caps["taps_share"] = caps["share_a"]
    return caps


def flat_response(odd_delay=0.0):
    """Every slot samples the input as it is; odd slots optionally odd_delay (s) late."""
    frequencies = blocks.RESPONSE_STEP * np.arange(1, blocks.RESPONSE_POINTS + 1)
    delays = np.where(np.arange(16) % 2 == 1, odd_delay, 0.0)
    return frequencies, np.exp(-2j * np.pi * np.multiply.outer(delays, frequencies))


CORNER = {"temp": 27, "vrefp": 1.0, "vrefn": 0.2}


def ideal_found(residue=0.0, noise_uv=0.0, tap_error=None, taps_history=1.0, response=None):
    """Block readings of an ideal converter; the taps deck's history is taps_history of the analog top's."""
    held = np.tile(LEVELS[:, None], (1, 16))
    if tap_error is not None:
        held = held * (1 + np.asarray(tap_error))
    caps = ideal_caps()
    caps["taps_share"] = caps["taps_held"] + taps_history * (caps["share_a"] - caps["held_a"])
    return {"caps": caps, "mims": [("ta0_p", "ba8_p", 16.0), ("vss", "vss", 16.0)],
            "tap_levels": LEVELS, "tap_held": held,
            "share_levels": LEVELS, "share_held": LEVELS * 16 * UNIT / caps["taps_share"],
            "residue": (np.array([-0.8, 0.0, 0.8]), residue * np.array([-0.8, 0.0, 0.8]), residue * np.array([-0.8, 0.0, 0.8])),
            "sample_settle_lsb": 0.0, "dac_settle_lsb": 0.0, "comparator_noise_uv": noise_uv,
            "response": flat_response() if response is None else response}


def ideal_parameters(**options):
    return model.Parameters(ideal_found(**options), CORNER)


def nominal(parameters, code=4, noise=False):
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    return model.Converter(parameters, banks, code, noise=noise)


class IdealModel(unittest.TestCase):
    def test_rejection_is_the_ideal_equation(self):
        upper, lower = model.rejection(nominal(ideal_parameters()))
        self.assertAlmostEqual(upper[0], 36.2, delta=0.05)
        self.assertAlmostEqual(upper[14], 35.93, delta=0.05)
        self.assertTrue(np.all(upper >= 35.8) and np.all(lower >= 35.8))

    def test_odd_slots_sampling_late_open_the_deepest_notch(self):
        # a slot-by-slot alternation lands at k = 8: 200 ps on odd slots turns 50 mrad at
        # 40 MHz into half of that on the whole tone, about 32 dB below it
        upper, _ = model.rejection(nominal(ideal_parameters(response=flat_response(200e-12))))
        ideal, _ = model.rejection(nominal(ideal_parameters()))
        self.assertLess(upper[7], 34)
        self.assertGreater(ideal[7], 45)
        self.assertAlmostEqual(upper[0], ideal[0], delta=0.1)

    def test_a_flat_response_samples_the_input(self):
        source = model.tone(3e6, 0.4, 0.3)
        parameters = ideal_parameters()
        times = np.linspace(0, 1e-7, 16)
        self.assertTrue(np.allclose(source.through(times, parameters.slot_response), source(times)))

    def test_a_frequency_beyond_the_response_runs_fails(self):
        with self.assertRaises(ValueError):
            ideal_parameters().slot_response(81e6)

    def test_row_one_is_the_ideal_figure(self):
        self.assertAlmostEqual(model.reject_db(ideal_parameters(), 312.5e3, 5.3125e6, 312.5e3), 24.55, delta=0.02)

    def test_codes_are_the_ideal_quantizer(self):
        converter = nominal(ideal_parameters())
        for level in (-0.39, -0.1, 0.013, 0.2, 0.7):
            charges = converter.steady_charges(level)
            code = converter.convert("a", np.array([charges["a"]]), None)[0]
            self.assertEqual(code, measure.ideal_codes([level])[0])

    def test_quiet_sndr_is_the_ideal_quantizer(self):
        value, gain = model.sndr(nominal(ideal_parameters()), None)
        self.assertAlmostEqual(value, 39.3, delta=0.3)
        self.assertAlmostEqual(gain, 1.0, delta=0.002)

    def test_trim_finds_the_line_that_matches(self):
        parameters = ideal_parameters()
        code, measured = model.trimmed(parameters, {name: one.copy() for name, one in parameters.banks.items()})
        self.assertEqual(code, 4)
        self.assertLess(max(abs(value) for value in measured[4]), 1e-9)


class TapsShare(unittest.TestCase):
    def test_the_taps_decks_own_share_sets_the_gain(self):
        # the taps deck shares with 3 % less or more history, so its share reads higher or lower
        for taps_history in (0.97, 1.03):
            parameters = ideal_parameters(taps_history=taps_history)
            charges = nominal(parameters).steady_charges(0.4)
            self.assertAlmostEqual(charges["a"] / (16 * UNIT * 0.4), 1.0, places=9)
            _, gain = model.sndr(nominal(parameters), None)
            self.assertAlmostEqual(gain, 1.0, delta=0.002)

    def test_the_analog_tops_share_would_read_high(self):
        found = ideal_found(taps_history=0.97)
        found["caps"]["taps_share"] = found["caps"]["share_a"]
        ratio = nominal(model.Parameters(found, CORNER)).steady_charges(0.4)["a"] / (16 * UNIT * 0.4)
        self.assertAlmostEqual(ratio, 1.5 / (1 + 0.5 * 0.97), places=9)

    def test_the_taps_runs_line_residue_is_taken_out(self):
        # the taps run's line of 40 fF keeps 2 % of its level, which the model adds as its 17th tap
        line = 40.0
        found = ideal_found(residue=0.02)
        for name in ("held_a", "share_a", "taps_held", "taps_share", "held_b", "share_b"):
            found["caps"][name] = found["caps"][name] + line
        found["share_held"] = LEVELS * (16 * UNIT + 0.02 * line) / found["caps"]["taps_share"]
        converter = nominal(model.Parameters(found, CORNER))
        self.assertAlmostEqual(converter.sampled("a", np.full(16, 0.4)), 16 * UNIT * 0.4, places=6)


class DynamicTone(unittest.TestCase):
    def histories(self):
        return [dynamic.steady_held(dynamic.start_phase(index), 0) for index in range(dynamic.DECKS)]

    def test_ideal_model_holds_the_ideal_values(self):
        parameters = ideal_parameters()
        charges, codes = dynamic.model_outputs(parameters, 4, self.histories())
        held = dynamic.in_lsb(charges, dynamic.model_steps(parameters)) * measure.LSB
        self.assertTrue(np.allclose(held, dynamic.ideal_held(), atol=1e-9))
        self.assertEqual(codes.tolist(), measure.ideal_codes(dynamic.ideal_held()).tolist())

    def test_starting_history_is_taken(self):
        parameters = ideal_parameters()
        histories = self.histories()
        histories[2] += 0.09
        charges, _ = dynamic.model_outputs(parameters, 4, histories)
        held = dynamic.in_lsb(charges, dynamic.model_steps(parameters)) * measure.LSB
        moved = held - dynamic.ideal_held()
        # a history error decays by a third a share: frames 2 to 5 keep 1/9 to 1/243 of it
        self.assertTrue(np.allclose(moved[8:12], 0.09 / 3 ** np.arange(2, 6), atol=1e-9))
        self.assertTrue(np.allclose(np.delete(moved, range(8, 12)), 0.0, atol=1e-9))

    def test_wrong_number_of_histories_fails(self):
        with self.assertRaises(ValueError):
            dynamic.model_outputs(ideal_parameters(), 4, self.histories()[:3])


class Mechanisms(unittest.TestCase):
    def test_line_residue_fills_the_notch(self):
        clean, _ = model.rejection(nominal(ideal_parameters()))
        # a residue of 3 % of the level on a line of 16 units' worth is a tap of about 0.5 unit
        parameters = ideal_parameters(residue=0.03)
        for one in parameters.banks.values():
            one.held = one.held + 16 * UNIT
            one.share = one.share + 16 * UNIT
        filled, _ = model.rejection(nominal(parameters))
        self.assertLess(filled[0], clean[0] - 2)

    def test_one_tap_off_fills_the_notch(self):
        error = np.zeros(16)
        error[5] = 0.5
        upper, _ = model.rejection(nominal(ideal_parameters(tap_error=error)))
        self.assertLess(np.min(upper), 30)

    def test_comparator_noise_lowers_the_sndr(self):
        quiet, _ = model.sndr(nominal(ideal_parameters()), None)
        noisy, _ = model.sndr(nominal(ideal_parameters(noise_uv=6000), noise=True), np.random.default_rng(1))
        self.assertLess(noisy, quiet - 3)

    def test_noisy_run_needs_its_generator(self):
        with self.assertRaises(ValueError):
            nominal(ideal_parameters(), noise=True).run(model.tone(1e6, 0.5), 4)

    def test_mismatch_moves_each_unit(self):
        parameters = ideal_parameters()
        banks = model.draw(parameters, np.random.default_rng(3))
        self.assertNotEqual(banks["a"].top[0], UNIT)
        self.assertEqual(banks["a"].top[1], UNIT)
        self.assertAlmostEqual(banks["a"].main[0] - 8 * UNIT, banks["a"].top[0] - UNIT)

    def test_unknown_mim_is_refused(self):
        with self.assertRaises(RuntimeError):
            model.classify(("somewhere", "vss", 16.0))

    def test_bad_trim_code_is_refused(self):
        with self.assertRaises(ValueError):
            nominal(ideal_parameters(), code=16)


class BenchText(unittest.TestCase):
    def test_parameters_are_set_and_leaf_cells_dropped(self):
        text = blocks.bench_text("benches/taps.sp", "header.spice", "cells.spice",
                                 {"level": "0.6", "v(hist_p)": "0.75", "v(hist_n)": "0.75"})
        self.assertIn(".param level=0.6\n", text)
        self.assertIn("v(hist_p)=0.75 v(hist_n)=0.75", text)
        self.assertNotIn("design/cdac_array.sp", text)
        self.assertIn("design/camshare_analog.sp", text)

    def test_missing_parameter_is_refused(self):
        with self.assertRaises(RuntimeError):
            blocks.bench_text("benches/taps.sp", "header.spice", "cells.spice", {"nokit": "1"})

    def test_taps_deck_is_held_at_its_share(self):
        text = blocks.taps_caps_deck("header.spice", "cells.spice", 0.75)
        lines = text.splitlines()
        for source, level in (("vrst", "0"), ("vin", "0"), ("vpre", "0"), ("vshare", "{vdd}"), ("vhist", "0")):
            self.assertEqual([line for line in lines if line.split()[:1] == [source]],
                             [f"{source} {source[1:]}_a 0 {level}"])
        self.assertNotIn("tran", text.lower().split(".control")[1].split())
        self.assertNotIn(".ic ", text)
        self.assertLess(text.index("taps_held_n"), text.index("alter @vhist[dc]"))
        self.assertLess(text.index("alter @vhist[dc]"), text.index("taps_share_p"))
        self.assertIn("vp_line_p line_p 0 dc {common} ac 0", lines)

    def test_taps_deck_without_its_controls_is_refused(self):
        original = blocks.bench_text
        try:
            blocks.bench_text = lambda *args: original(*args).replace("vhist hist_a", "vh hist_a")
            with self.assertRaisesRegex(RuntimeError, "vhist"):
                blocks.taps_caps_deck("header.spice", "cells.spice", 0.75)
        finally:
            blocks.bench_text = original

    def test_taps_capacitances_are_read(self):
        log = "taps_held_p_self = 909.4\ntaps_held_n_self = 909.6\ntaps_share_p_self = 1351.7\ntaps_share_n_self = 1351.9\n"
        caps = blocks.read_taps_caps(log)
        self.assertAlmostEqual(caps["taps_held"], 909.5, places=9)
        self.assertAlmostEqual(caps["taps_share"], 1351.8, places=9)
        with self.assertRaises(RuntimeError):
            blocks.read_taps_caps(log.replace("1351.7", "-1351.7").replace("1351.9", "-1351.9"))
        with self.assertRaises(RuntimeError):
            blocks.read_taps_caps(log.replace("taps_share_n_self = 1351.9\n", ""))

    def test_printed_values(self):
        log = "x = 1\n  share_held  =  -2.5e-01\nshare_held = 3\n"
        self.assertEqual(blocks.printed(log, "share_held"), [-0.25, 3.0])
        with self.assertRaises(RuntimeError):
            blocks.one(log, "share_held")
        with self.assertRaises(RuntimeError):
            blocks.one(log, "missing")


if __name__ == "__main__":
    unittest.main()
