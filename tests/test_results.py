import pytest

from rotiq import results


def test_worst_against_a_maximum_is_the_largest_in_either_order():
    assert results.worst([0.2, 0.6, 0.1], "at most 1") == 0.6
    assert results.worst([0.1, 0.6, 0.2][::-1], "at most 1") == 0.6


def test_worst_against_a_minimum_is_the_smallest_in_either_order():
    assert results.worst([74.5, 73.7, 74.1], "at least 60") == 73.7
    assert results.worst([74.1, 73.7, 74.5], "at least 60") == 73.7


def test_values_gather_mismatch_samples_under_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmismatch,tt sample 1,0.5,%,schematic\n"
                    "mismatch,tt sample 2,0.3,%,schematic\nflatness,ff_hot,0.08,%,schematic\n")
    found = results.values(path)
    assert found[("mismatch", "tt")] == [0.5, 0.3]
    assert found[("flatness", "ff_hot")] == [0.08]


@pytest.mark.parametrize("text", ["row,where,value\nflatness,tt,fast\n", "name,corner\nflatness,tt\n"])
def test_values_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.values(path)


def test_table_refuses_a_row_without_any_value():
    with pytest.raises(results.ResultsError, match="flatness"):
        results.table([("flatness", "packet.flatness_pct", "at most 1", "%", False, "")], {}, "a run")


def test_markdown_names_the_worst_corner_for_either_kind_of_limit():
    rows = [("margin", "stability.phase_margin_deg", "at least 60", "deg", False, ""),
            ("noise", "noise.enc_e", "at most 450", "e", False, "")]
    found = {("margin", "tt"): [74.5], ("margin", "ff_hot"): [73.7],
             ("noise", "tt"): [390.0], ("noise", "ss_hot"): [433.0]}
    text = results.markdown(rows, found)
    assert "| margin | at least 60 | 73.7 | deg | ff_hot |" in text
    assert "| noise | at most 450 | 433 | e | ss_hot |" in text


def test_worst_in_a_band_is_the_farthest_from_its_middle_in_either_order():
    assert results.worst([501.2, 497.6, 500.9], "at least 495, at most 505") == 497.6
    assert results.worst([497.6, 501.2], "at least 495, at most 505") == 497.6


def test_pending_rows_are_read_from_spec_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("trim_span   reason\nrotiq:spec:tracking_gain   reason\nrotiq:faults   reason\n")
    assert results.pending_rows(path) == {"tracking_gain"}


def test_row_without_value_fails_unless_pending():
    rows = [("gain", "replica.gain", "at least 0.85", "V/V", False, "")]
    with pytest.raises(results.ResultsError):
        results.markdown(rows, {})
    assert "no value, pending" in results.markdown(rows, {}, {"gain"})
