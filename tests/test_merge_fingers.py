import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge_fingers import NetlistError, main, merge, parse_mos  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(lines):
    return {line.split()[2]: line.split() for line in lines if line.startswith("xm")}


def parameter(words, name):
    return float(next(word for word in words if word.startswith(name + "=")).split("=")[1])


def test_parallel_fingers_merge_with_their_areas():
    merged = merge((CASES / "extracted_fingers.spice").read_text().splitlines(keepends=True))
    found = devices(merged)
    assert set(found) == {"g", "h"}

    pair = found["g"]
    assert pair[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert parameter(pair, "w") == pytest.approx(6.0)
    assert parameter(pair, "nf") == 3
    assert parameter(pair, "l") == pytest.approx(0.15)

    # the flipped finger's source area belongs to the merged drain
    assert parameter(pair, "ad") == pytest.approx(0.3 + 0.1 + 0.3)
    assert parameter(pair, "as") == pytest.approx(0.5 + 0.7 + 0.5)
    assert parameter(pair, "pd") == pytest.approx(2.3 + 1.1 + 2.3)
    assert parameter(pair, "ps") == pytest.approx(4.5 + 6.7 + 4.5)

    assert parameter(found["h"], "nf") == 1
    assert any(line.startswith("X4 a b sky130_fd_pr__cap_mim_m3_1") for line in merged)
    assert any(line.startswith("C0 a vss 12.5f") for line in merged)


def test_other_lines_are_not_devices():
    assert parse_mos("C0 a vss 12.5f") is None
    assert parse_mos("X4 a b sky130_fd_pr__cap_mim_m3_1 l=8 w=8") is None


@pytest.mark.parametrize("line, message", [
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=", "garbled"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=nan", "finite"),
    ("X0 a g b sky130_fd_pr__nfet_01v8 w=2 l=0.15", "four nets"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15", "without w"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2", "single fingers"),
])
def test_garbled_devices_raise(line, message):
    with pytest.raises(NetlistError, match=message):
        merge([".subckt cell a b g vss\n", line + "\n", ".ends\n"])


def test_missing_and_empty_inputs_fail(tmp_path, capsys):
    assert main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")]) == 1
    assert "no subcircuit" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
    assert main(["merge_fingers.py"]) == 2
