import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from camshare import deck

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


if __name__ == "__main__":
    unittest.main()
