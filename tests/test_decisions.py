"""The trim decision, computed once for runs with the same inputs."""

import pytest

from trim import search


def inputs(tmp_path, name, seed=5, temp=-40):
    header = tmp_path / f"{name}.header.spice"
    header.write_text(f"* ss sample {seed}\n.lib models.lib mos_ss_mismatch\n.option seed={seed} reltol=1e-4\n"
                      f".temp {temp}\n.param vdd=1.08\n")
    netlist = tmp_path / f"{name}.cells.spice"
    netlist.write_text(".subckt sram_cell bl blb wl vdd vss\n.ends\n")
    return header, netlist


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "DECISIONS", tmp_path / "decisions")
    made = []

    def decision(folder, header, netlist, vdd=None, temp=None):
        made.append((str(header), vdd, temp))
        return search.Result(4, 1, 7, [], 5.0, [False] + [True] * 7)
    monkeypatch.setattr(search, "decision", decision)
    return made


def test_samples_of_a_corner_share_one_decision(tmp_path, store):
    first = search.decided(tmp_path / "a", *inputs(tmp_path, "a", seed=5))
    second = search.decided(tmp_path / "b", *inputs(tmp_path, "b", seed=6))
    print(f"decisions computed: {len(store)}")
    assert len(store) == 1
    assert (second.code, second.lo, second.hi) == (first.code, first.lo, first.hi) == (4, 1, 7)


def test_another_temperature_or_supply_is_another_decision(tmp_path, store):
    search.decided(tmp_path / "a", *inputs(tmp_path, "a", temp=-40))
    search.decided(tmp_path / "b", *inputs(tmp_path, "b", temp=25))
    search.decided(tmp_path / "c", *inputs(tmp_path, "c", temp=-40), vdd=1.32)
    search.decided(tmp_path / "d", *inputs(tmp_path, "d", temp=-40), temp=105)
    assert len(store) == 4


def test_another_netlist_is_another_decision(tmp_path, store):
    header, netlist = inputs(tmp_path, "a")
    search.decided(tmp_path / "a", header, netlist)
    netlist.write_text(".subckt sram_cell bl blb wl vdd vss\nXM1 a b c d sg13_lv_nmos\n.ends\n")
    search.decided(tmp_path / "b", header, netlist)
    assert len(store) == 2


def test_garbled_stored_decision_fails(tmp_path, store):
    header, netlist = inputs(tmp_path, "a")
    key = search.decision_key(header, netlist)
    (tmp_path / "decisions").mkdir()
    (tmp_path / "decisions" / f"{key}.pickle").write_bytes(b"not a decision")
    with pytest.raises(search.SearchError, match="unreadable stored decision"):
        search.decided(tmp_path / "a", header, netlist)


def test_missing_header_fails(tmp_path, store):
    _, netlist = inputs(tmp_path, "a")
    with pytest.raises(search.SearchError, match="decision's inputs"):
        search.decided(tmp_path / "a", tmp_path / "absent.spice", netlist)
