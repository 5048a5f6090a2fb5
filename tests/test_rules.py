import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

CASES = sorted((Path(__file__).parent / "cases" / "rules").glob("*.txt"))


def build(text):
    """Layout of the boxes in a case, and the counts it expects (every other rule 0)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    expected = dict.fromkeys(rules.RULES, 0)
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "box":
            layer = layout.layer(*rules.LAYERS[words[1]])
            top.shapes(layer).insert(db.DBox(*map(float, words[2:6])))
        elif words[0] == "expect":
            assert words[1] in expected, f"unknown rule {words[1]}"
            expected[words[1]] = int(words[2])
        else:
            raise ValueError(f"unknown line {line!r}")
    return layout, expected


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case):
    layout, expected = build(case.read_text())
    assert rules.check(layout) == expected


def test_cases_cover_both_sides_of_every_rule():
    expected = [build(case.read_text())[1] for case in CASES]
    for rule in rules.RULES:
        assert any(counts[rule] for counts in expected), f"no failing case for {rule}"


def gds_of(case, folder):
    layout, _ = build((Path(__file__).parent / "cases" / "rules" / f"{case}.txt").read_text())
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return str(path)


def test_clean_gds_passes(tmp_path, capsys):
    assert rules.main([gds_of("m1_wide_gap_022", tmp_path)]) == 0
    assert "rules: clean" in capsys.readouterr().out


def test_violation_fails(tmp_path, capsys):
    assert rules.main([gds_of("m1_wide_gap_021", tmp_path)]) == 1
    assert "M1.wide = 1" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    assert rules.main([str(path)]) == 2
    assert "unreadable" in capsys.readouterr().err
