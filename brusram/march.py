# ---------------------------------------------------------------------------
# march.py    March C- on the whole macro, one segment
# ---------------------------------------------------------------------------
"""March C- in four segments: M0 and M1, then M2, then M3, then M4 and M5.

Each later segment first writes the background that the element before it
left, in that element's address order. Zero is the solid word 0x0000.
"""

from brusram import stimulus
from brusram.stimulus import read, write

UP = list(range(stimulus.WORDS))
DOWN = UP[::-1]
ZERO, ONE = 0x0000, 0xFFFF


def write_all(order, value):
    return [write(address, value) for address in order]


def read_write(order, value):
    """Read each word against the memory, then write value into it."""
    ops = []
    for address in order:
        ops += [read(address), write(address, value)]
    return ops


def read_all(order):
    return [read(address) for address in order]


def segment_parts(segment):
    """Vectors of one segment, as independent parts that can run side by side.

    Segment 4 runs M4 and M5 in one part, because M5 reads the background that
    M4 leaves, and a second part would write it again for 16 more cycles.
    """
    if segment == 1:
        return [write_all(UP, ZERO) + read_write(UP, ONE)]
    if segment == 2:
        return [write_all(UP, ONE) + read_write(UP, ZERO)]
    if segment == 3:
        return [write_all(UP, ZERO) + read_write(DOWN, ONE)]
    if segment == 4:
        return [write_all(DOWN, ONE) + read_write(DOWN, ZERO) + read_all(UP)]
    raise ValueError(f"March C- has segments 1 to 4, not {segment}")
