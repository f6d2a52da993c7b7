import importlib.util
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "tables" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet")
area = load("area")

RUN = CASES / "datasheet" / "run"
ROWS = {"phase_margin": {"figure": "loop_model.pm_deg", "min": 50, "unit": "deg"},
        "reference_spur": {"figure": "pump.ref_spur_dbc", "max": -33, "unit": "dBc", "corners": ["ss"]},
        "logic_setup_slack": {"figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "corners": ["tt"]}}


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_rows_give_each_corner_in_the_shown_unit():
    run = datasheet.Run(RUN, "test run")
    table = datasheet.rows_table(ROWS, run.values())
    assert "| Least phase margin after trim over the channel grid (`phase_margin`) | ≥ 50° | 56.4 | 55.0 | 54.1 | model |" in table
    assert "| Reference spur, integer channel (`reference_spur`) | ≤ −33 dBc |  | −70.2 |  | schematic |" in table
    # ns shown as ps, a factor of 1000, with its sign
    assert any("| ≥ 0 ps | +135.0 |" in line for line in table)
    # datasheet order, not the configuration's
    assert [line.split("`")[1] for line in table[2:]] == ["reference_spur", "phase_margin", "logic_setup_slack"]


def test_a_row_without_a_figure_fails_unless_pending(tmp_path):
    run = datasheet.Run(RUN, "test run")
    values = run.values()
    del values[("phase_margin", "ss")]
    with pytest.raises(ValueError, match="phase_margin has no figure at ss"):
        datasheet.rows_table(ROWS, values)
    table = datasheet.rows_table(ROWS, values, {"spec:phase_margin:ss": "missed"})
    assert any("| 56.4 | pending | 54.1 |" in line for line in table)


def test_a_row_that_the_datasheet_does_not_describe_fails():
    rows = dict(ROWS, new_row={"figure": "vco.x", "max": 1})
    with pytest.raises(ValueError, match="new_row"):
        datasheet.rows_table(rows, {})


def test_every_configured_row_is_described():
    rows = datasheet.wireload.limits()
    assert set(rows) <= set(datasheet.ROWS)


def test_limit_text():
    assert datasheet.limit({"min": 6, "max": 10, "unit": "MHz"}) == "6 to 10 MHz"
    assert datasheet.limit({"max": -38, "unit": "dBc", "stretch": True}) == "≤ −38 dBc, stretch"
    assert datasheet.limit({"unit": "um2", "stretch": True}) == "reported"
    assert datasheet.limit({"unit": "us"}) == "reported"


def test_noise_lines_give_each_channel_and_its_shares():
    found = datasheet.noise_lines(RUN / "spec" / "loop_model" / "tt" / "command.log")
    assert [(ratio, key, jitter, how) for ratio, key, jitter, how, _ in found] == [
        ("12 + 4/5", "n12_8", 8.39, "measured"), ("16 + 1/3", "n16_333", 7.16, "scaled")]
    assert found[1][4] == {"oscillator": 3.72, "reference": 0.13, "modulator": 6.09, "pump": 0.31, "filter": 0.55}
    table = datasheet.noise_table(datasheet.Run(RUN, "test run"))
    assert table[2] == "| 12 + 4/5 | 6, 16 | 8.39 | 3.77 (measured) | 7.46 | 0.36 | 0.64 | 0.12 |"


def test_a_garbled_jitter_line_or_none_fails(tmp_path):
    garbled = tmp_path / "command.log"
    garbled.write_text("jitter at 12+4/5: 8.39 ps (oscillator measured), oscillator 3.77, reference 0.12\n")
    with pytest.raises(ValueError, match="not a jitter line"):
        datasheet.noise_lines(garbled)
    garbled.write_text("band_n12_8 = 6\n")
    with pytest.raises(ValueError, match="no jitter lines"):
        datasheet.noise_lines(garbled)


def test_power_adds_the_blocks_and_the_logic():
    table = datasheet.power_table(datasheet.Run(RUN, "test run"))
    assert "| Oscillator (`vco`) | 4.967 | schematic, transistor pair |" in table
    assert "| Control logic (`pll_ctrl`) | 0.513 | routed logic, OpenSTA |" in table
    assert table[-1] == "| All, against the 16 mW goal | 6.00 | |"


def test_figures_missing_repeated_or_garbled_fail(tmp_path):
    run = datasheet.Run(RUN, "test run")
    assert run.figure("loop_model", "tt", "bw_3db_mhz") == 12.201
    with pytest.raises(ValueError, match="gives no cpu_s"):
        run.figure("loop_model", "tt", "cpu_s")
    with pytest.raises(ValueError, match="missing"):
        run.figure("vco", "tt", "f_low_ghz")
    log = tmp_path / "command.log"
    for order in (("1.5", "2.5"), ("2.5", "1.5")):
        log.write_text(f"x = {order[0]}\nx = {order[1]}\n")
        with pytest.raises(ValueError, match="gives x as"):
            datasheet.one(log, "x")
    log.write_text("x = 1.5\nx = 1.5\n")
    assert datasheet.one(log, "x") == 1.5
    log.write_text("x = fast\n")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.one(log, "x")


def test_render_fills_every_field_and_refuses_unknown_ones(monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", ROOT)
    run = datasheet.Run(RUN, "run of the test")
    template = (CASES / "datasheet" / "template.md").read_text()
    text = datasheet.render(template, run, ROWS, {})
    assert "From the run of the test: lock in 55.7 µs, spur −65.8 dBc." in text
    assert "| All, against the 16 mW goal | 6.00 | |" in text
    for field in ("{{table spurs}}", "{{fig loop_model tt}}", "{{rec tests/cases/datasheet/wireload_pump.txt cpu_s}}",
                  "{{fig loop_model tt lock_time_us .1f", "{{rec tests/cases/datasheet/none.txt x}}"):
        with pytest.raises(ValueError):
            datasheet.render(field, run, ROWS, {})


def test_wireload_table_gives_the_margin_change(tmp_path):
    run = datasheet.Run(RUN, "test run")
    record = CASES / "datasheet" / "wireload_pump.txt"
    table = datasheet.wireload_table(ROWS, run.values(), [record])
    # -70.25 to -65.75 dBc against -33: 4.5 dB closer
    assert "| `reference_spur` | ≤ −33 dBc | ss | −70.2 | −65.8 | −4.5 |" in table
    assert "| `phase_margin` | ≥ 50° | tt | 56.4 | not run | |" in table
    with pytest.raises(ValueError, match="missing"):
        datasheet.wireload_table(ROWS, run.values(), [tmp_path / "wireload_none.txt"])


def test_pending_list_and_its_rows():
    pending = datasheet.read_pending(CASES / "datasheet" / "pending")
    assert pending == {"spec:reference_spur:ss": "missed at ss", "local_item": "a part not built yet"}
    assert {"reference_spur", "ss"} <= datasheet.pending_rows(pending)
    assert "local_item" not in datasheet.pending_rows(pending)
    assert datasheet.pending_table({}) == ["Nothing is open."]


def test_a_pending_key_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("some_item\n")
    with pytest.raises(ValueError, match="no reason"):
        datasheet.read_pending(path)


def test_readme_block_is_replaced_between_its_markers(tmp_path):
    run = datasheet.Run(RUN, "run of the test")
    text = ("# IP\n\n" + datasheet.README_BEGIN + " -->\nold table\n" + datasheet.README_END + "\n\nafter\n")
    made = datasheet.readme_results(text, run, ROWS, {}, "SIGNOFF PASS")
    assert "old table" not in made
    assert made.startswith("# IP\n\n" + datasheet.README_BEGIN)
    assert "Every figure below comes from the run of the test, whose sign-off ended in SIGNOFF PASS." in made
    assert made.endswith(datasheet.README_END + "\n\nafter\n")
    with pytest.raises(ValueError, match="markers"):
        datasheet.readme_results("# IP\n", run, ROWS, {}, "SIGNOFF PASS")


def test_verdict_comes_from_the_report(tmp_path):
    assert datasheet.verdict(RUN) == "PASS"
    folder = run_copy(tmp_path)
    (folder / "report.json").write_text("{}")
    with pytest.raises(ValueError, match="no verdict"):
        datasheet.verdict(folder)
    (folder / "report.json").unlink()
    with pytest.raises(ValueError, match="missing"):
        datasheet.verdict(folder)


def test_area_counts_through_the_hierarchy():
    cells = area.subcircuits(CASES / "area")
    leaf, top = cells["leaf"], area.flattened("top", cells)
    assert (leaf.transistors, leaf.fins, leaf.capacitors, leaf.resistors) == (2, 5, 1, 1)
    assert leaf.capacitance == pytest.approx(1.5e-12)
    assert leaf.resistance == pytest.approx(4e3)
    # four leaves and the top's own transistor and capacitor; the wire loads and the tie cell are left out
    assert (top.transistors, top.fins, top.capacitors, top.resistors) == (9, 30, 5, 4)
    assert top.capacitance == pytest.approx(8e-12)
    assert top.longest_gate == pytest.approx(80e-9)


def test_area_refuses_unknown_parts(tmp_path):
    (tmp_path / "bad.sp").write_text(".subckt bad a vss\nNn a a vss vss nmos_hvt l=20n nfin=1\n.ends bad\n")
    with pytest.raises(ValueError, match="not a transistor"):
        area.subcircuits(tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad a vss\nNn a a vss vss nmos_lvt l=20n\n.ends bad\n")
    with pytest.raises(ValueError, match="no nfin"):
        area.subcircuits(tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad a vss\nR1 a vss {rx*2}\n.ends bad\n")
    with pytest.raises(ValueError, match="rx is not a parameter"):
        area.subcircuits(tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad a vss\nX1 a vss missing\n.ends bad\n")
    with pytest.raises(ValueError, match="subcircuit missing of bad is not in the netlists"):
        area.flattened("bad", area.subcircuits(tmp_path))


def test_area_of_the_loop_counts_every_block():
    table = area.table()
    assert len(table) == 2 + len(area.BLOCKS) + 1
    assert table[-1].startswith("| All |")


def test_fractional_spur_row_names_the_bench_fraction_grid():
    import loop_model
    text = datasheet.ROWS["fractional_spur"][0]
    whole, rest = text.split("N = ")[1].split(" + ")
    named = [int(whole) + Fraction(part) for part in rest.replace(" and ", ", ").split(", ")]
    assert named == list(loop_model.FRACTIONS)
