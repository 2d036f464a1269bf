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
# Decks shared between the benches of one run
# ------------------------------------------------------------------

def bench_folder(tmp_path, bench, cells="* refrx\n.subckt refrx in out\n.ends\n"):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + cells)
    return folder


def deck(folder, body="vdd vdd 0 0.7\n.tran 1p 1n\n.end\n"):
    return f"title\n.include {folder / 'cells.spice'}\n{body}"


def test_key_leaves_out_the_include_folder_and_its_comments(tmp_path):
    blocks, loop = bench_folder(tmp_path, "blocks"), bench_folder(tmp_path, "loop")
    environment = {"SPICE_USERINIT_DIR": str(tmp_path)}
    assert spice.deck_key(deck(blocks), environment) == spice.deck_key(deck(loop), environment)


def test_key_follows_a_changed_cell_and_a_changed_body(tmp_path):
    blocks = bench_folder(tmp_path, "blocks")
    loop = bench_folder(tmp_path, "loop", cells="* refrx\n.subckt refrx in out vdd\n.ends\n")
    environment = {"SPICE_USERINIT_DIR": str(tmp_path)}
    assert spice.deck_key(deck(blocks), environment) != spice.deck_key(deck(loop), environment)
    assert spice.deck_key(deck(blocks), environment) != spice.deck_key(deck(blocks, ".tran 1p 2n\n.end\n"),
                                                                       environment)


def test_second_bench_takes_the_first_ones_outputs(tmp_path, monkeypatch):
    ran = []

    def fake_run(name, folder, timeout):
        ran.append(folder)
        (folder / "run.log").write_text("x = 1.5\n")
        (folder / "wave.txt").write_text("0 0\n")
        return spice.figures("x = 1.5\n"), "x = 1.5\n", folder

    monkeypatch.setattr(spice, "_run_here", fake_run)
    monkeypatch.setattr(spice, "compose", lambda body, at=None: body)
    results = []
    for bench in ("blocks", "loop"):
        folder = bench_folder(tmp_path, bench)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        results.append(spice.run("ring", deck(folder)))
    assert len(ran) == 1 and ran[0].parent.parent.name == "blocks"
    figures, text, folder = results[1]
    assert figures == {"x": 1.5} and folder.parent.parent.name == "loop"
    assert (folder / "wave.txt").read_text() == "0 0\n"


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    ran = []

    def fake_run(name, folder, timeout):
        ran.append(folder)
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(spice, "_run_here", fake_run)
    monkeypatch.setattr(spice, "compose", lambda body, at=None: body)
    for bench in ("blocks", "loop"):
        folder = bench_folder(tmp_path, bench)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        with pytest.raises(spice.SimulationError):
            spice.run("ring", deck(folder))
    assert len(ran) == 2


def test_runs_by_hand_share_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("MDLL_SHARED_DECKS", raising=False)
    assert spice.shared_store() is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "fits" / "tt"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert spice.shared_store() is None
    monkeypatch.setenv("MDLL_SHARED_DECKS", str(tmp_path / "study"))
    assert spice.shared_store() == tmp_path / "study"
