import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "sizing"))
import macro  # noqa: E402
import waves  # noqa: E402
import write_read  # noqa: E402


def test_every_read_follows_a_write_of_its_inverse_to_another_row():
    cycles = write_read.accesses()
    assert len(cycles) % 2 == 0
    for write, read in zip(cycles[0::2], cycles[1::2]):
        assert write[0] and not read[0]
        assert write[2] == 15 - read[2]
        assert write[1] >> 2 != read[1] >> 2


def test_each_written_and_read_group_once_with_both_data_values_in_every_read():
    cycles = write_read.accesses()
    seen = [(write[1] & 3, read[1] & 3) for write, read in zip(cycles[0::2], cycles[1::2])]
    assert sorted(seen) == sorted((w, r) for w in range(4) for r in range(4))
    for _, _, data in cycles[1::2]:
        assert {(data >> bit) & 1 for bit in range(4)} == {0, 1}
    for bit in range(4):
        assert {(data >> bit) & 1 for _, _, data in cycles[1::2]} == {0, 1}


def test_read_words_start_with_the_data_they_are_read_with():
    stored = write_read.stored()
    written = {word for write, word, _ in write_read.accesses() if write}
    for write, word, data in write_read.accesses():
        if not write:
            assert stored[word] == data and word not in written


def test_power_up_start_holds_the_stored_words():
    stored = {13: 0x5, 51: 0xA}
    text, _ = macro.deck(Path("/x/header.spice"), Path("/x/cells.spice"), [(False, 13, 5)], 5.0, 1.8, [1], 1,
                         Path("/x/macro.data"), 100, stored=stored)
    held = " ".join(line[4:] for line in text.splitlines() if line.startswith(".ic "))
    states = dict(item.split("=") for item in held.split())
    for word, data in stored.items():
        for bit in range(4):
            q = float(states[f"v(xdut.xarr.x{word >> 2}_{waves.column(word, bit)}.q)"])
            assert q == pytest.approx(1.8 if (data >> bit) & 1 else 0.0)


def test_stored_words_leave_the_other_cells_as_the_seed_draws_them():
    plain, _ = macro.deck(Path("/x/h"), Path("/x/c"), [(False, 0, 0)], 5.0, 1.8, [1], 7, Path("/x/w"), 100)
    held, _ = macro.deck(Path("/x/h"), Path("/x/c"), [(False, 0, 0)], 5.0, 1.8, [1], 7, Path("/x/w"), 100,
                         stored={0: 15})
    differ = [pair for pair in zip(plain.split(), held.split()) if pair[0] != pair[1]]
    assert all(".x0_" in a for a, _ in differ)
