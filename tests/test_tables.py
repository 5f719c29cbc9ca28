import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "tables_known.json"


@pytest.fixture
def known():
    return tables.load(KNOWN)


def test_id_per_w_on_a_table_point(known):
    assert tables.id_per_w("nfet", "tt", 1.0, 10.0, known) == pytest.approx(1e-6, rel=1e-9)


def test_id_per_w_interpolates_in_log_current(known):
    assert tables.id_per_w("nfet", "tt", 1.0, 7.5, known) == pytest.approx(math.sqrt(1e-6 * 1e-5), rel=1e-9)


def test_id_per_w_weights_the_nearer_length(known):
    # a quarter of the way from 1 um to 2 um, where the current halves
    assert tables.id_per_w("nfet", "tt", 1.25, 10.0, known) == pytest.approx(1e-6 * 0.5 ** 0.25, rel=1e-9)


def test_length_order_in_the_file_does_not_matter(known, tmp_path):
    reordered = json.loads(KNOWN.read_text())
    lengths = reordered["tt"]["gmid"]["nfet"]
    reordered["tt"]["gmid"]["nfet"] = {key: lengths[key] for key in sorted(lengths, reverse=True)}
    path = tmp_path / "reordered.json"
    path.write_text(json.dumps(reordered))
    other = tables.load(path)
    for l in (1.0, 1.25, 1.5, 2.0):
        assert tables.id_per_w("nfet", "tt", l, 8.0, other) == pytest.approx(
            tables.id_per_w("nfet", "tt", l, 8.0, known), rel=1e-12)


def test_vt_interpolates_between_lengths(known):
    assert tables.vt("nfet", "tt", 1.0, known) == pytest.approx(0.5)
    assert tables.vt("nfet", "tt", 1.75, known) == pytest.approx(0.425)


def test_inverter_delay_between_fanouts(known):
    assert tables.inverter_delay("tt", 2.5, "rise", known) == pytest.approx(50.0)
    assert tables.inverter_delay("tt", 2.5, "fall", known) == pytest.approx(45.0)
    assert tables.inverter_delay("tt", 2.5, table=known) == pytest.approx(47.5)
    assert tables.inverter_delay("tt", 10, table=known) == pytest.approx(155.0)
    assert tables.inverter_cin("tt", known) == pytest.approx(1.25)


def test_lookups_outside_the_table_raise(known):
    with pytest.raises(tables.TableError):
        tables.id_per_w("pfet", "tt", 1.0, 10.0, known)
    with pytest.raises(tables.TableError):
        tables.id_per_w("nfet", "tt", 1.0, 2.0, known)
    with pytest.raises(tables.TableError):
        tables.inverter_delay("tt", 32, table=known)
    with pytest.raises(tables.TableError):
        tables.vt("nfet", "ff", 1.0, known)
    with pytest.raises(KeyError):
        tables.vt("nmos", "tt", 1.0, known)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.load(tmp_path / "absent.json")


def _garbled(tmp_path, change):
    table = json.loads(KNOWN.read_text())
    change(table)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("change", [
    lambda t: t["tt"]["gmid"].pop("pfet"),
    lambda t: t["tt"]["gmid"]["nfet"]["1"]["id_w"].pop(),
    lambda t: t["tt"]["gmid"]["nfet"]["1"]["vgs"].reverse(),
    lambda t: t["tt"]["gmid"]["nfet"]["1"].__setitem__("vt", "low"),
    lambda t: t["tt"]["gmid"]["nfet"]["1"]["gm_id"].__setitem__(2, float("nan")),
    lambda t: t["tt"]["inverter"]["fanout"].clear(),
    lambda t: t["tt"]["inverter"].pop("cin_ff_per_um"),
    lambda t: t.clear(),
])
def test_garbled_table_raises(tmp_path, change):
    with pytest.raises(tables.TableError):
        tables.load(_garbled(tmp_path, change))


def test_truncated_file_raises(tmp_path):
    path = tmp_path / "truncated.json"
    path.write_text(KNOWN.read_text()[:200])
    with pytest.raises(tables.TableError):
        tables.load(path)


def test_ngspice_table_at_tt(tmp_path):
    path = tmp_path / "tables.json"
    table = tables.ensure("tt", path)
    assert tables.load(path) == table

    # a 1 um by 0.15 um nfet carries 300 to 550 uA at VGS = VDS = 1.8 V, 0.9 V here
    curve = table["tt"]["gmid"]["nfet"]["0.15"]
    assert 250e-6 < curve["id_w"][-1] < 550e-6
    assert 0.4 < tables.vt("nfet", "tt", 0.15, table) < 0.8
    assert 0.5 < tables.vt("pfet", "tt", 1.0, table) < 1.1
    assert tables.id_per_w("nfet", "tt", 0.15, 10, table) > 2 * tables.id_per_w("nfet", "tt", 1.0, 10, table)

    fo1, fo4, fo16 = (tables.inverter_delay("tt", count, table=table) for count in (1, 4, 16))
    assert fo1 < fo4 < fo16
    assert 40 < fo4 < 120
    assert 2.5 < fo16 / fo4 < 4.5
    assert 0.6 < tables.inverter_cin("tt", table) < 2.5
