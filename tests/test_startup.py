import unittest

import numpy as np

from camshare import deck, frames, measure, startup, tones

ROOT_FIXTURE = (deck.ROOT / "benches/fixture.sp").read_text()
RATIO = 0.627    # a held ratio near the typical corner's


def record(held, codes, dvalid_early=False):
    times = np.linspace(0, startup.STOP, 20001)
    data = {"time": times, "v(vdd)": np.full_like(times, 1.2)}
    for side in "ab":
        for pole in "pn":
            data[f"v(xana.line_{side}_{pole})"] = np.full_like(times, 0.75)
    dvalid = np.zeros_like(times)
    dbank = np.zeros_like(times)
    bits = {name: np.zeros_like(times) for name in tones.BITS}
    for frame, value, code in zip(startup.READ, held, codes):
        bank = startup.bank_of(frame)
        start = frames.falling(frame + startup.SHIFT, 0)
        inside = (times >= start) & (times < start + frames.FRAME)
        data[f"v(xana.line_{bank}_p)"][inside] += value / 2
        data[f"v(xana.line_{bank}_n)"][inside] -= value / 2
        valid = (times >= frames.falling(frame + startup.SHIFT, 11)) & (times < frames.falling(frame + startup.SHIFT, 12))
        dvalid[valid] = 1.2
        dbank[valid] = 1.2 if bank == "b" else 0.0
        for position, name in enumerate(tones.BITS):
            bits[name][valid] = 1.2 * ((code >> (6 - position)) & 1)
    if dvalid_early:
        dvalid[times < frames.falling(startup.SHIFT, 8)] = 1.2
    data.update(bits)
    data["v(dvalid)"] = dvalid
    data["v(dbank)"] = dbank
    return data


class Startup(unittest.TestCase):
    def test_long_reset_replaces_the_fixture_reset(self):
        text = startup.long_reset(ROOT_FIXTURE)
        self.assertNotIn(startup.FIXTURE_RESET, text)
        self.assertIn("203.4n 0 203.5n", text)
        # released in a CLK-high half, one frame after the fixture's release
        self.assertAlmostEqual(203.4e-9 - 3.4e-9, frames.FRAME * startup.SHIFT, places=15)

    def test_changed_fixture_fails(self):
        with self.assertRaises(RuntimeError):
            startup.long_reset(ROOT_FIXTURE.replace(startup.FIXTURE_RESET, "vrst rst_n 0 1.2"))

    def test_clean_start(self):
        held, codes = startup.readings(record([0.0, 0.0], [64, 63]))
        result = startup.figures(held, codes, RATIO)
        self.assertAlmostEqual(result["startup_error_lsb"], 0.0, places=9)
        self.assertEqual(result["startup_code_error"], 0)

    def test_stale_history_is_seen(self):
        # a history left at 0.7 V enters the first share with a third of its value
        for values in ([0.7 / 3, 0.7 / 9], [0.7 / 9, 0.7 / 3], [-0.7 / 3, 0.0]):
            held, codes = startup.readings(record(values, [93, 73]))
            result = startup.figures(held, codes, RATIO)
            self.assertAlmostEqual(result["startup_error_lsb"], 0.7 / 3 / (RATIO * measure.LSB), places=3)
            self.assertEqual(result["startup_code_error"], 29)

    def test_early_dvalid_fails(self):
        with self.assertRaisesRegex(RuntimeError, "DVALID rose before"):
            startup.readings(record([0.0, 0.0], [64, 64], dvalid_early=True))

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            startup.figures([0.0], [64], RATIO)


if __name__ == "__main__":
    unittest.main()
