"""The crossings table, on logs written for the test in tests/cases/crossings."""

import pytest

import crossings

CASES = crossings.Path(__file__).parent / "cases" / "crossings"


def test_figures_and_misses_in_both_orders():
    for names in (["ss_cold_low_rc", "ff_hot_1v62"], ["ff_hot_1v62", "ss_cold_low_rc"]):
        lines, misses = crossings.table(CASES, names)
        assert sorted(misses) == [("bw_narrow_trim", "ss_cold_low_rc"), ("pm_wide", "ss_cold_low_rc"),
                                  ("tz_wide (hp_frontend)", "ff_hot_1v62")]
        text = "\n".join(lines)
        assert "48.5 (missed on the schematic)" in text
        assert "72.42\n" in text and "75.01\n" in text and "71.8 (missed)\n" in text
        assert "   * - tz_wide (humanpulse)\n" in text and "   * - tz_wide\n" not in text
        assert "no value (not measured)" in text
        assert "not run" in text
        assert "- 71.7" in text


def test_log_without_rows_fails():
    with pytest.raises(SystemExit, match="holds no row"):
        crossings.table(CASES, ["ss_hot_low_rc"])


def test_missing_log_fails():
    with pytest.raises(SystemExit, match="no log"):
        crossings.table(CASES, ["ss_hot_1v98"])


def test_netlists_named_per_configuration():
    assert crossings.netlists(CASES) == ["hp_frontend: Extracted netlists", "hp_tia: Extracted netlists",
                                         "humanpulse: Schematic of hp_ctrl"]


def test_row_of_chain_and_macro_kept_apart():
    found = crossings.gather(CASES, "ff_hot_1v62")
    assert found["humanpulse", "tz_wide"] == ("75.01", "met on the schematic")
    assert found["hp_frontend", "tz_wide"] == ("71.8", "missed")
    assert found["hp_frontend", "bw_wide"] == ("81", "met")


def test_unknown_crossing_fails():
    with pytest.raises(SystemExit, match="unknown crossing"):
        crossings.main(CASES, ["unlisted_corner"])


def test_outcome_names_misses_and_voids_per_crossing():
    sentences = crossings.outcome(CASES, ["ss_cold_low_rc", "ff_hot_1v62"])
    assert len(sentences) == 2
    assert sentences[0].startswith("At ss_cold_low_rc, ")
    assert "bw_narrow_trim" in sentences[0] and "pm_wide" in sentences[0]
    assert sentences[1] == "At ff_hot_1v62, tz_wide (hp_frontend) missed."
