"""Edge times of the whole-circuit benches.

The fixture's CLK source rises at 0.05 ns and falls at 6.3 ns (50 % points)
of every 12.5 ns period, and RST_N rises in the first CLK-high half. The
second falling edge after that, at 18.8 ns, is F0 of frame 0. Bank A samples
in frame 0 and converts in frame 1, B converts in frame 2, and so on.
"""

SLOT = 12.5e-9
FRAME = 16 * SLOT
FIRST_F0 = 18.8e-9
HALF = SLOT / 2


def falling(frame, slot):
    """F_slot of a frame; slot 16 is F0 of the next frame."""
    return FIRST_F0 + frame * FRAME + slot * SLOT


def rising(frame, slot):
    return falling(frame, slot) + HALF


def converting_bank(frame):
    """'a' or 'b' for frames 1 and up; frame 0 converts nothing."""
    if frame < 1:
        raise ValueError("frame 0 converts nothing")
    return "a" if frame % 2 else "b"


def sample_times(frame):
    """End of each of the 16 samples taken in a sampling frame (F1 to F16)."""
    return [falling(frame, slot + 1) for slot in range(16)]
