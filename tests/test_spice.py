# ------------------------------------------------------------------
# test_spice.py  corner parameters moved by hand
# ------------------------------------------------------------------
import pytest

from mdll import spice


@pytest.fixture
def by_hand(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_WIRE"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "ss")
    return monkeypatch


def test_wire_moved_by_hand(by_hand):
    by_hand.setenv("MDLL_AT", "wire=2")
    corner = spice.current_corner()
    assert corner["params"] == {"rfactor": 1.15, "cfactor": 1.1, "wire": 2.0}
    assert ".param wire=2.0\n" in spice.own_header(corner)
    assert spice.corner_table()["ss"]["params"]["wire"] == 1


def test_two_parameters_moved(by_hand):
    by_hand.setenv("MDLL_AT", "wire=2, cfactor=1.2")
    assert spice.current_corner()["params"] == {"rfactor": 1.15, "cfactor": 1.2, "wire": 2.0}


def test_unknown_or_garbled_parameter_fails(by_hand):
    for text in ("wires=2", "wire", "wire=two"):
        by_hand.setenv("MDLL_AT", text)
        with pytest.raises(ValueError):
            spice.current_corner()


def test_by_hand_setting_under_signoff_fails(by_hand):
    by_hand.setenv("SIGNOFF_VDD", "0.665")
    by_hand.setenv("SIGNOFF_TEMP", "125")
    by_hand.setenv("SIGNOFF_PROCESS", "ss")
    assert spice.current_corner()["params"]["wire"] == 1.0
    by_hand.setenv("MDLL_AT", "wire=2")
    with pytest.raises(ValueError, match="under signoff"):
        spice.current_corner()


# ------------------------------------------------------------------
# Every bench runs its own decks
# ------------------------------------------------------------------

def bench_folder(tmp_path, bench):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    return folder


def test_two_benches_with_the_same_deck_each_run_it(tmp_path, monkeypatch):
    ran = []

    def fake_run(name, folder):
        ran.append(folder)
        (folder / "run.log").write_text("x = 1.5\n")
        return spice.figures("x = 1.5\n"), "x = 1.5\n", folder

    monkeypatch.setattr(spice, "_run_here", fake_run)
    monkeypatch.setattr(spice, "compose", lambda body, at=None: body)
    for bench in ("blocks", "loop"):
        folder = bench_folder(tmp_path, bench)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        spice.run("ring", "title\nvdd vdd 0 0.7\n.tran 1p 1n\n.end\n")
    assert [folder.parent.parent.name for folder in ran] == ["blocks", "loop"]
    assert not (tmp_path / "spec" / "shared_decks").exists()
