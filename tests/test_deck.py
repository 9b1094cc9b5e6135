import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from camshare import blocks, deck

DECKS = 8


def transistor_deck(name):
    """A kit NMOS at one bias, enough to need the compiled PSP models from .spiceinit."""
    library = Path(deck.environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return "\n".join([
        f"deck {name}",
        f".lib {library} mos_tt",
        "vd d 0 0.6",
        "vg g 0 0.8",
        "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vd 0.6 0.6 0.1",
        f"wrdata {name}.txt i(vd)",
        ".endc",
        ".end",
    ]) + "\n"


class StartupFile(unittest.TestCase):
    def test_written_once_per_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            decks = {f"d{index}": ("* empty\n.end\n", f"d{index}.txt") for index in range(3)}
            with mock.patch.object(deck, "write_spiceinit", wraps=deck.write_spiceinit) as writer, \
                    mock.patch.object(deck, "start", side_effect=RuntimeError("stop")):
                with self.assertRaises(RuntimeError):
                    deck.run_all(folder, decks)
            self.assertEqual(writer.call_count, 1)

    def test_start_without_run_all_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(RuntimeError, "no .spiceinit"):
                deck.start(folder, "lonely", "* empty\n.end\n")

    def test_many_decks_in_one_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            decks = {f"d{index}": (transistor_deck(f"d{index}"), f"d{index}.txt") for index in range(DECKS)}
            deck.run_all(folder, decks)
            for name, (_, output) in decks.items():
                rows = (Path(folder) / output).read_text().split("\n")
                self.assertEqual(rows[0].split()[0], "v-sweep", name)
                current = float(rows[1].split()[1])
                self.assertLess(current, -1e-6, f"{name}: the NMOS carries no current")



class ProjectPath(unittest.TestCase):
    def test_capitals_in_the_path_stop_the_deck(self):
        # ngspice would lowercase the controller's path and run the analog without it
        with mock.patch.object(deck, "ROOT", Path("/tmp/Checkout")):
            with self.assertRaisesRegex(RuntimeError, "capitals"):
                deck.inline("benches/controller.sp")

    def test_lowercase_path_reads(self):
        self.assertIn(str(deck.ROOT), deck.inline("benches/controller.sp"))


class HeldRatio(unittest.TestCase):
    def logs(self, top, held, share=1500.0, slope=0.66):
        tops = "\n".join(f"ta{slot}_{side}_self = {top}" for slot in range(16) for side in "pn")
        lines = "".join(f"held_a_{side}_self = {held}\nshare_a_{side}_self = {held + 1.0}\n" for side in "pn")
        taps = {f"ratio_taps{index}": f"share_level = {level}\nshare_held = {slope * level}\n"
                for index, level in enumerate(blocks.RATIO_LEVELS)}
        caps = "".join(f"taps_held_{side}_self = {held}\ntaps_share_{side}_self = {share}\n" for side in "pn")
        return {"ratio_tops": tops, "ratio_share": lines, "ratio_taps_caps": caps, **taps}

    def test_capacitive_ratio_is_the_tops_over_the_line(self):
        self.assertAlmostEqual(blocks.capacitive_ratio(self.logs(34.5, 880.0)), 16 * 34.5 / 880.0)

    def test_shared_ratio_is_the_share_slope_over_the_history_part(self):
        # the history at zero holds share / held of the steady-state value, with the taps
        # deck's own share capacitance and the analog top's line
        self.assertAlmostEqual(blocks.shared_ratio(self.logs(34.5, 880.0, 1500.0, 0.4)), 0.4 * 1500.0 / 880.0)

    def test_common_mode_follows_the_ratio(self):
        self.assertAlmostEqual(deck.held_common_mode(0.6, 1.0, 0.6), 0.76)
        self.assertAlmostEqual(deck.held_common_mode(0.6, 1.0, 1.0), 0.6)

    def test_a_line_smaller_than_its_tops_fails(self):
        with self.assertRaises(RuntimeError):
            blocks.capacitive_ratio(self.logs(60.0, 880.0))

    def test_a_ratio_above_one_fails(self):
        with self.assertRaises(RuntimeError):
            blocks.shared_ratio(self.logs(34.5, 880.0, 1500.0, 0.7))

    def test_a_missing_reading_fails(self):
        logs = self.logs(34.5, 880.0)
        logs["ratio_taps_caps"] = "taps_held_p_self = 880\ntaps_held_n_self = 880\ntaps_share_p_self = 1500\n"
        with self.assertRaises(RuntimeError):
            blocks.shared_ratio(logs)

    def test_both_decks_probe_the_corner_common_mode(self):
        texts = blocks.ratio_decks("header.spice", "cells.spice", 0.7512)
        self.assertEqual(set(texts), {"ratio_tops", "ratio_share"})
        for text in texts.values():
            self.assertIn(".param common=0.751200", text)
        self.assertIn("alter @vc_share_a[dc]=$&vdd_level", texts["ratio_share"])
        self.assertIn("alter @vc_hist_a[dc]=$&vdd_level", texts["ratio_share"])

if __name__ == "__main__":
    unittest.main()
