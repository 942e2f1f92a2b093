import math

import pytest

from rotiq import corners, crossings, spice
from rotiq.crossings import CrossingError

MARGIN_ROW = {"name": "phase_margin", "figure": "stability.phase_margin_deg", "min": 60, "unit": "deg"}
TIME_ROW = {"name": "startup", "figure": "startup.time_us", "max": 10, "unit": "us"}
WINDOW_ROW = {"name": "packet_trimmed", "figure": "model.packet_trimmed_fc", "min": 495, "max": 505}
STRETCH_ROW = {"name": "noise_low", "figure": "noise.enc_e", "max": 300, "stretch": True}
BARE_ROW = {"name": "level_shift", "figure": "replica.v_ls", "stretch": True}
CELLS = ["bias", "integrator", "replica", "removal", "phases", "comparator"]


def test_margin_against_a_min():
    assert crossings.margin(73.5, MARGIN_ROW) == pytest.approx(13.5)
    assert crossings.margin(55.0, MARGIN_ROW) == pytest.approx(-5.0)


def test_margin_against_a_max():
    assert crossings.margin(2.5, TIME_ROW) == pytest.approx(7.5)
    assert crossings.margin(12.0, TIME_ROW) == pytest.approx(-2.0)


def test_margin_takes_the_nearer_limit_of_a_window():
    assert crossings.margin(503.0, WINDOW_ROW) == pytest.approx(2.0)
    assert crossings.margin(496.0, WINDOW_ROW) == pytest.approx(1.0)
    assert crossings.margin(494.0, WINDOW_ROW) == pytest.approx(-1.0)


def test_negative_figure_under_a_lone_max_misses():
    assert crossings.margin(-3.0, TIME_ROW) == pytest.approx(-3.0)
    assert crossings.verdict(-3.0, TIME_ROW) == "missed"


def test_verdicts():
    assert crossings.verdict(60.0, MARGIN_ROW) == "met"
    assert crossings.verdict(59.9, MARGIN_ROW) == "missed"
    assert crossings.verdict(423.0, STRETCH_ROW) == "stretch missed"
    assert crossings.verdict(1.77, BARE_ROW) is None


@pytest.mark.parametrize("value, row", [(math.nan, MARGIN_ROW), (math.inf, TIME_ROW), ("74", MARGIN_ROW),
                                        (1.0, BARE_ROW)])
def test_garbled_figures_fail(value, row):
    with pytest.raises(CrossingError):
        crossings.margin(value, row)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    margins = list({"ff_hot": 73.5, "ss_cold": 70.1, "tt": 74.0}.items())[::order]
    assert crossings.worst(dict(margins), MARGIN_ROW) == ("ss_cold", 70.1)
    times = list({"ff_hot": 2.6, "ss_cold": 2.4}.items())[::order]
    assert crossings.worst(dict(times), TIME_ROW) == ("ff_hot", 2.6)


def test_worst_of_nothing_fails():
    with pytest.raises(CrossingError):
        crossings.worst({}, MARGIN_ROW)


def test_limit_rows_of_the_locked_file():
    rows = crossings.limit_rows(corners.LIMITS.read_text())
    assert [row["min"] for row in rows["stability.phase_margin_deg"]] == [60]
    assert [row["name"] for row in rows["channel.charge_error_pct"]] == ["channel"]
    assert {row["name"] for row in rows["noise.enc_e"]} == {"noise", "noise_low"}


@pytest.mark.parametrize("text", ['[[spec]]\nname = "a"\nmax = 1\n',
                                  '[[spec]]\nname = "a"\nfigure = "phase_margin"\nmin = 60\n',
                                  '[[spec]]\nname = "a"\nfigure = "stability.pm"\nmin = "sixty"\n'])
def test_garbled_limit_rows_fail(text):
    with pytest.raises(CrossingError):
        crossings.limit_rows(text)


def test_line_keeps_the_figures_of_a_failed_run():
    crossing = crossings.CROSSINGS[0]
    result = crossings.Result("stability", crossing, {"phase_margin_deg": 55.0}, "the operating point fell back")
    text = crossings.line(result, {"stability.phase_margin_deg": [MARGIN_ROW]})
    assert text.startswith(f"stability at {crossings.label(crossing)}: FAILED, the operating point fell back")
    assert "phase_margin_deg = 55 (phase_margin min 60 deg: missed)" in text


def test_line_names_a_start_from_the_supply_ramp():
    crossing = crossings.CROSSINGS[0]
    result = crossings.Result("stability", crossing, {"phase_margin_deg": 65.0}, ramped=["run.log"])
    text = crossings.line(result, {"stability.phase_margin_deg": [MARGIN_ROW]})
    assert text.startswith(f"stability at {crossings.label(crossing)}: operating point from the supply ramp in run.log")
    assert "FAILED" not in text and "(phase_margin min 60 deg: met)" in text
    assert any(line.startswith("* started from the supply ramp: stability") for line in crossings.summary([result], {}))


def test_crossing_runs_start_from_a_supply_ramp(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "MODELS", tmp_path / "models")
    (tmp_path / "osdi").mkdir()
    (tmp_path / "osdi" / "psp103.osdi").write_text("")
    corners.spiceinit(tmp_path / "run", [crossings.POWER_UP])
    lines = (tmp_path / "run" / ".spiceinit").read_text().split("\n")
    assert crossings.POWER_UP in lines and lines.index(crossings.POWER_UP) > lines.index(f"osdi {tmp_path}/osdi/psp103.osdi")


def test_deck_drops_models_and_cells_and_inlines_the_levels(tmp_path):
    crossing = crossings.CROSSINGS[1]
    lines = crossings.deck("benches/settle.sp", crossing, tmp_path, CELLS).strip().split("\n")
    libraries = [line for line in lines if line.startswith(".lib")]
    assert len(libraries) == 6 and all(" mos_ss" in line or "_typ" in line or "dio_ss" in line for line in libraries)
    assert [line for line in lines if line.lower().startswith(".include")] == [".include cells.spice"]
    assert ".subckt frontend" in "\n".join(lines)
    assert lines[-3:] == [".param vdd=3.6", ".param dvdd=1.08", ".end"]


def test_unknown_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "project_file", lambda name, folder: "title\n.include ../ip/nothing.sp\n")
    with pytest.raises(CrossingError):
        crossings.expand("benches/stability.sp", tmp_path, CELLS)


def test_fallback_is_found_in_any_log(tmp_path):
    (tmp_path / "calibration.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    (tmp_path / "channel.log").write_text("Initial Transient Solution\n")
    assert crossings.fallbacks(tmp_path) == ["calibration.log"]


def test_summary_names_the_worst_the_misses_and_the_failures():
    first, second, third = crossings.CROSSINGS[:3]
    results = [crossings.Result("stability", first, {"phase_margin_deg": 73.5}),
               crossings.Result("stability", second, {"phase_margin_deg": 55.0}),
               crossings.Result("stability", third, {"phase_margin_deg": 40.0}, "the operating point fell back")]
    lines = crossings.summary(results, {"stability.phase_margin_deg": [MARGIN_ROW]})
    assert lines == [
        f"* worst against phase_margin (min 60 deg): 55 at {crossings.label(second)}",
        f"* missed: stability at {crossings.label(second)}, phase_margin_deg = 55 against phase_margin (min 60 deg)",
        f"* failed: stability at {crossings.label(third)}, the operating point fell back"]


def test_crossings_are_chosen_by_label():
    first, third = crossings.CROSSINGS[0], crossings.CROSSINGS[2]
    assert crossings.chosen_crossings([crossings.label(third), crossings.label(first)]) == [third, first]
    assert crossings.chosen_crossings(None) == list(crossings.CROSSINGS)
    with pytest.raises(CrossingError, match="no crossing nokit"):
        crossings.chosen_crossings(["nokit"])
