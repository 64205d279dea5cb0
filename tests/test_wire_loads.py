"""Reader of the top level's wire loads, on a small extraction with known sums."""

from pathlib import Path

import pytest

from wire_loads import ExtError, format_loads, read_ext, wire_loads

CASES = Path(__file__).resolve().parent / "cases"
NETS = {"IIN": "wire_iin", "TOUT": "wire_tout", "GOUT": "wire_gout"}


def test_known_sums():
    # ground plus couplings, in aF, times the file's cscale of 2
    loads = wire_loads(CASES / "wire_loads_top.ext", NETS)
    assert loads["wire_iin"] == pytest.approx((1000 + 250) * 2e-18)
    assert loads["wire_tout"] == pytest.approx((500 + 250 + 50) * 2e-18)
    assert loads["wire_gout"] == pytest.approx((3000 + 100) * 2e-18)


def test_merge_corrections_never_lower_a_load():
    assert read_ext(CASES / "wire_loads_top.ext")["IIN"] > 1000 * 2e-18


def test_rounded_up_in_femtofarads():
    text = format_loads({"wire_a": 2.01e-15, "wire_b": 2.0e-15}, "a test")
    assert ".param wire_a=2.1f" in text
    assert ".param wire_b=2.0f" in text


def test_unlabelled_net_fails():
    with pytest.raises(ExtError, match="EN_DLY_B"):
        wire_loads(CASES / "wire_loads_top.ext", {"EN_DLY_B": "wire_en_dly_b"})


def test_garbled_line_fails(tmp_path):
    broken = tmp_path / "top.ext"
    text = (CASES / "wire_loads_top.ext").read_text()
    broken.write_text(text.replace('cap "IIN" "TOUT" 250', 'cap "IIN" "TOUT" 2x0'))
    with pytest.raises(ExtError, match="cannot read"):
        read_ext(broken)


def test_missing_scale_fails(tmp_path):
    broken = tmp_path / "top.ext"
    text = (CASES / "wire_loads_top.ext").read_text()
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("scale")))
    with pytest.raises(ExtError, match="scale"):
        read_ext(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_ext(tmp_path / "none.ext")
