# ------------------------------------------------------------------
# test_layout_plot.py  layout plot reader on a hand-written DEF
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import layout_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEF = CASES / "layout_tiny.lef"
DEF = CASES / "layout_tiny.def"


def library():
    return layout_plot.read_lef(LEF)


def flat(boxes):
    return [value for box in boxes for value in box]


def make_run(folder, def_text=None, revision="0123abcd4567", wirelength=4):
    results = folder / layout_plot.RESULTS
    results.mkdir(parents=True)
    (results / layout_plot.DEF_NAME).write_text(def_text if def_text is not None else DEF.read_text())
    logs = folder / layout_plot.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": wirelength}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__die__area": 21.0,
        "finish__design__core__area": 2.916,
        "finish__design__instance__count__class:inverter": 1,
        "finish__design__instance__area__class:inverter": 0.04374}))
    if revision is not None:
        (folder / "revision.txt").write_text(revision + "\n")
    return folder


# ------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------
def test_lef_known_answer():
    lef = library()
    assert lef.layers == {"M1": pytest.approx(0.018), "M2": pytest.approx(0.024)}
    assert lef.sites["coresite"] == pytest.approx((0.054, 0.270))
    assert lef.macros["INVx1"] == (pytest.approx(0.162), pytest.approx(0.270), "CORE")
    assert lef.macros["FILLx1"][2] == "CORE SPACER"
    assert lef.vias["VIA12"] == {"M1", "V1", "M2"}


def test_lef_cut_short_fails(tmp_path):
    path = tmp_path / "short.lef"
    path.write_text(LEF.read_text().split("END INVx1")[0])
    with pytest.raises(layout_plot.LayoutError, match="INVx1 has no END"):
        layout_plot.read_lef(path)


# ------------------------------------------------------------------
# DEF
# ------------------------------------------------------------------
def test_def_known_boxes():
    layout = layout_plot.read_def(DEF, library())
    assert layout.design == "tiny"
    assert layout.die == pytest.approx((0.0, 0.0, 7.0, 3.0))
    assert layout.core == pytest.approx((0.54, 0.54, 5.94, 1.08))
    assert len(layout.cells) == 1
    assert layout.cells[0].macro == "INVx1" and not layout.cells[0].physical
    assert layout.cells[0].box == pytest.approx((1.08, 0.54, 1.242, 0.81))
    assert list(layout.wires) == ["M2"]
    assert flat(layout.wires["M2"]) == pytest.approx([0.988, 1.988, 5.012, 2.012])
    assert layout.lengths["M2"] == pytest.approx(4.0)


def test_def_path_goes_on_after_via_on_the_other_layer(tmp_path):
    path = tmp_path / "via.def"
    path.write_text(DEF.read_text().replace("( 5000 * ) VIA12 ;", "( 5000 * ) VIA12 ( * 2500 ) ;"))
    layout = layout_plot.read_def(path, library())
    assert flat(layout.wires["M1"]) == pytest.approx([4.991, 1.991, 5.009, 2.509])
    assert layout.lengths["M1"] == pytest.approx(0.5)


def test_def_wide_rule_taper_and_power_stripe(tmp_path):
    text = DEF.read_text()
    text = text.replace("COMPONENTS 1 ;", "NONDEFAULTRULES 1 ;\n    - WIDE\n      + LAYER M2 WIDTH 48 SPACING 48\n"
                        "    ;\nEND NONDEFAULTRULES\nCOMPONENTS 1 ;")
    text = text.replace("+ USE SIGNAL\n      + ROUTED M2 ( 1000 2000 ) ( 5000 * ) VIA12 ;",
                        "+ USE SIGNAL + NONDEFAULTRULE WIDE\n      + ROUTED M2 ( 1000 2000 ) ( 5000 * ) VIA12\n"
                        "      NEW M2 TAPER ( 1000 2500 ) ( 2000 * ) ;")
    text = text.replace("NETS 1 ;", "SPECIALNETS 1 ;\n    - VDD ( * VDD ) + USE POWER\n"
                        "      + ROUTED M2 100 + SHAPE STRIPE ( 500 300 ) ( 6500 300 ) ;\nEND SPECIALNETS\nNETS 1 ;")
    path = tmp_path / "rules.def"
    path.write_text(text)
    layout = layout_plot.read_def(path, library())
    assert flat(layout.wires["M2"]) == pytest.approx([0.976, 1.976, 5.024, 2.024, 0.988, 2.488, 2.012, 2.512])
    assert flat(layout.power["M2"]) == pytest.approx([0.5, 0.25, 6.5, 0.35])
    assert layout.lengths["M2"] == pytest.approx(5.0)


def test_def_garbled_coordinate_fails():
    with pytest.raises(layout_plot.LayoutError, match="1O80"):
        layout_plot.read_def(CASES / "layout_garbled.def", library())


def test_def_cut_short_fails(tmp_path):
    path = tmp_path / "short.def"
    path.write_text(DEF.read_text().split("NETS 1 ;")[0])
    with pytest.raises(layout_plot.LayoutError, match="ends before END DESIGN"):
        layout_plot.read_def(path, library())


def test_def_cell_missing_from_lef_fails(tmp_path):
    path = tmp_path / "unknown.def"
    path.write_text(DEF.read_text().replace("u1 INVx1", "u1 NANDx1"))
    with pytest.raises(layout_plot.LayoutError, match="NANDx1"):
        layout_plot.read_def(path, library())


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def test_plot_written_from_a_run(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    output = tmp_path / "layout.png"
    assert layout_plot.main([str(run), "--lef", str(LEF), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "1 cells" in capsys.readouterr().out


def test_plot_differing_from_the_router_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", wirelength=8)
    output = tmp_path / "layout.png"
    assert layout_plot.main([str(run), "--lef", str(LEF), "--output", str(output)]) == 1
    assert "4.0 um of wire drawn, the router reported 8 um" in capsys.readouterr().err
    assert not output.exists()


def test_missing_database_fails_and_leaves_no_plot(tmp_path, capsys):
    output = tmp_path / "layout.png"
    output.write_bytes(b"older plot")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "revision.txt").write_text("0123abcd4567\n")
    assert layout_plot.main([str(tmp_path / "run"), "--lef", str(LEF), "--output", str(output)]) == 1
    assert "6_final.def" in capsys.readouterr().err
    assert not output.exists()


def test_missing_revision_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", revision=None)
    output = tmp_path / "layout.png"
    assert layout_plot.main([str(run), "--lef", str(LEF), "--output", str(output)]) == 1
    assert "revision" in capsys.readouterr().err
    assert not output.exists()


def test_run_with_no_routing_fails(tmp_path, capsys):
    text = DEF.read_text().replace("      + ROUTED M2 ( 1000 2000 ) ( 5000 * ) VIA12 ;", "      ;")
    run = make_run(tmp_path / "run", def_text=text)
    output = tmp_path / "layout.png"
    assert layout_plot.main([str(run), "--lef", str(LEF), "--output", str(output)]) == 1
    assert "no routed nets" in capsys.readouterr().err

