"""Access sequences of the macro testbenches, shared by the deck generator and the checkers."""

from dataclasses import dataclass

ROWS = 16
COLUMN_SELECTS = 4
WORDS = ROWS * COLUMN_SELECTS
BITS = 4
PERIOD_NS = 20.0
FIRST_EDGE_NS = 20.0


@dataclass(frozen=True)
class Access:
    op: str  # "write", "read" or "idle"
    address: int = 0
    data: int = 0  # written data, or the expected word of a read


def address(row, select):
    return row * COLUMN_SELECTS + select


def checkerboard_word(row, select, inverse=False):
    # a physical checkerboard stores (r + c) mod 2; with bit b in column 4b + s every word is 0x0 or 0xF
    bit = (row + select + (1 if inverse else 0)) % 2
    return 0xF if bit else 0x0


def checker64():
    words = [(r, s) for r in range(ROWS) for s in range(COLUMN_SELECTS)]
    writes = [Access("write", address(r, s), checkerboard_word(r, s)) for r, s in words]
    reads = [Access("read", address(r, s), checkerboard_word(r, s)) for r, s in words]
    return writes + reads + [Access("idle")]


def checker16():
    # column select (r div 4) mod 4, so the expected words alternate from row to row
    words = [(r, (r // 4) % 4) for r in range(ROWS)]
    sequence = []
    for inverse in (False, True):
        sequence += [Access("write", address(r, s), checkerboard_word(r, s, inverse)) for r, s in words]
        sequence += [Access("read", address(r, s), checkerboard_word(r, s, inverse)) for r, s in words]
    return sequence + [Access("idle")]


def march_c_minus():
    # March C- with a solid background: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
    up = list(range(WORDS))
    down = up[::-1]
    zero, one = 0x0, (1 << BITS) - 1
    sequence = [Access("write", word, zero) for word in up]
    for order, before, after in ((up, zero, one), (up, one, zero), (down, zero, one), (down, one, zero)):
        for word in order:
            sequence += [Access("read", word, before), Access("write", word, after)]
    sequence += [Access("read", word, zero) for word in up]
    return sequence + [Access("idle")]


READ_WORD_A = address(5, 1)
READ_WORD_B = address(10, 2)
READ_ROW0 = address(0, 3)
READ_ROW15 = address(15, 3)


def read_sequence():
    return [
        # the first access is a read from standby, of a word preset before the bench starts; word b
        # is preset too, which saves the cycle of writing it
        Access("read", READ_ROW15, 0xA),
        Access("write", READ_WORD_A, 0x5),
        Access("read", READ_WORD_A, 0x5),
        Access("write", READ_WORD_A, 0xA),
        Access("read", READ_WORD_A, 0xA),
        Access("read", READ_WORD_B, 0x5),
        # opposite data in rows 0 and 15 of one column, written and read back to back
        Access("write", READ_ROW0, 0xA),
        Access("write", READ_ROW15, 0x5),
        Access("read", READ_ROW0, 0xA),
        Access("read", READ_ROW15, 0x5),
        Access("idle"),
    ]


def standby_sequence():
    # The two words are preset, held through the standby that opens the bench, and read back.
    # Both are then rewritten with the other data value and read again, and the last edge, with CE
    # low, puts the macro back in standby before the clock stops low.
    return [
        Access("read", READ_WORD_A, 0x5),
        Access("read", READ_WORD_B, 0xA),
        Access("write", READ_WORD_A, 0xA),
        Access("write", READ_WORD_B, 0x5),
        Access("read", READ_WORD_A, 0xA),
        Access("read", READ_WORD_B, 0x5),
        Access("idle"),
    ]


# reads of the standby bench that follow the standby, and count as retention
RETENTION_READS = 2

# words held in the array when a bench starts, over a physical checkerboard
PRESET_WORDS = {
    "read": {READ_ROW15: 0xA, READ_WORD_B: 0x5},
    "standby": {READ_WORD_A: 0x5, READ_WORD_B: 0xA},
}

# leakage window of the standby bench, after reset and before the first edge
STANDBY_WINDOW_NS = (8.0, 18.0)

# the standby bench stops its clock low after its last edge and runs on for this long
STANDBY_TAIL_NS = 15.0


def preset_cells(name):
    """Bit held by each cell (row, column) at the start of a bench."""
    cells = {(r, c): (r + c) % 2 for r in range(ROWS) for c in range(COLUMN_SELECTS * BITS)}
    for word, data in PRESET_WORDS.get(name, {}).items():
        row, select = divmod(word, COLUMN_SELECTS)
        for bit in range(BITS):
            cells[(row, COLUMN_SELECTS * bit + select)] = (data >> bit) & 1
    return cells


def starting_q(name):
    """Q at the start of a bench: the inverse of its first read, so every bit moves in that read."""
    reads = [access for access in SEQUENCES[name]() if access.op == "read"]
    return ~reads[0].data & ((1 << BITS) - 1)


SEQUENCES = {
    "checker64": checker64,
    "checker16": checker16,
    "read": read_sequence,
    "standby": standby_sequence,
    "march": march_c_minus,
}


def rising_edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS
