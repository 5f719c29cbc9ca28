import pytest
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "sizing"))
import macro  # noqa: E402
import trim_sweep  # noqa: E402


def test_pattern_counts():
    accesses = macro.pattern()
    writes = [access for access in accesses if access[0]]
    reads = [access for access in accesses if not access[0]]
    assert len(writes) == 64 + 8 and len(reads) == 16 + 8
    assert sorted(word for _, word, _ in writes[:64]) == list(range(64))


def test_checkerboard_is_physical():
    for write, word, data in macro.pattern()[:64]:
        row, column_group = word >> 2, word & 3
        for bit in range(4):
            column = 4 * bit + column_group
            assert (data >> bit) & 1 == (row + column) % 2


def test_reads_alternate_and_cover_rows_and_groups():
    reads = [(word, data) for write, word, data in macro.pattern() if not write]
    values = [data for _, data in reads]
    assert all(a != b for a, b in zip(values, values[1:]))
    assert {word >> 2 for word, _ in reads[:16]} == set(range(16))
    assert {word & 3 for word, _ in reads[:16]} == set(range(4))
    assert all((a >> 2) != (b >> 2) for (a, _), (b, _) in zip(reads, reads[1:]))


def test_inverse_reads_return_what_was_written():
    accesses = macro.pattern()
    written = {word: data for write, word, data in accesses[80:88]}
    assert all(written[word] == data for write, word, data in accesses[88:])


def test_trim_sweep_reads_each_code_once():
    cycles, codes = trim_sweep.accesses()
    reads = [code for (write, _, _), code in zip(cycles, codes) if not write]
    assert reads == list(range(8))


def test_unknown_corner_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    options = macro.arguments("test").parse_args(["--corner", "nokit", "--folder", str(tmp_path / "run")])
    with pytest.raises(SystemExit, match="unknown corner 'nokit'"):
        macro.setting(options, "macro")
    assert not (tmp_path / "run").exists()


def test_known_corner_passes():
    macro.known_corner("fs")


def test_missing_extracted_row_stops(tmp_path, monkeypatch):
    monkeypatch.setitem(macro.EXTRACTED, "sense_row", tmp_path / "absent.spice")
    with pytest.raises(SystemExit, match="no extracted netlist .*absent.spice; run make extract"):
        macro.standalone("tt", tmp_path)
    assert not (tmp_path / "cells.spice").exists()


def test_standalone_takes_the_extracted_row(tmp_path, monkeypatch):
    extracted = tmp_path / "row.spice"
    extracted.write_text(".subckt sense_row A\n.ends\n")
    monkeypatch.setitem(macro.EXTRACTED, "sense_row", extracted)
    header, netlist = macro.standalone("tt", tmp_path)
    text = netlist.read_text()
    assert ".subckt sense_row A\n.ends\n" in text
    assert ".subckt col_mux" not in text and ".subckt sense_amp" not in text


def test_power_up_start_holds_both_sides_of_each_cell_and_mid_rail_outputs():
    text, start = macro.deck(Path("/x/header.spice"), Path("/x/cells.spice"), [(False, 0, 0)], 5.0, 1.8, [1], 1,
                             Path("/x/macro.data"), 100)
    held = " ".join(line[4:] for line in text.splitlines() if line.startswith(".ic "))
    states = dict(item.split("=") for item in held.split())
    for row in range(16):
        for column in range(16):
            q = float(states[f"v(xdut.xarr.x{row}_{column}.q)"])
            assert float(states[f"v(xdut.xarr.x{row}_{column}.qb)"]) == pytest.approx(1.8 - q)
    assert float(states["v(xdut.act)"]) == pytest.approx(1.8 if start == "active" else 0.0)
    for node in ["v(xdut.xsr.vmid)"] + [f"v(xdut.{side}{bit})" for side in ("outp", "outn") for bit in range(4)]:
        assert float(states[node]) == pytest.approx(0.9)
    transient = next(line for line in text.splitlines() if line.startswith(".tran "))
    assert transient.split()[-1] == "uic"
