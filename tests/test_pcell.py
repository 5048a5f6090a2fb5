import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pcell  # noqa: E402


def layers(path):
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.each_cell()] == ["r_feed"]
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index)).merged()
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


# five segments of 0.5 um at 0.18 um spacing are 3.22 um wide; a bent body is longer than l
@pytest.mark.parametrize("bends, length, width, height", [("0", "2u", 0.5, 2.0), ("4", "11.45u", 3.22, None)])
def test_rhigh_segments_and_implants(tmp_path, bends, length, width, height):
    path = tmp_path / "r.gds"
    assert pcell.main([str(path), "r_feed", "rhigh", "w=0.5u", f"l={length}", f"b={bends}"]) == 0
    found = layers(path)
    body = found[(128, 0)].bbox().to_dtype(0.001)
    assert body.width() == pytest.approx(width, abs=0.005)
    if height is not None:
        assert body.height() == pytest.approx(height, abs=0.005)

    # the two layers that Magic's own rhigh leaves out
    for marker in [(7, 0), (111, 0)]:
        assert (found[(128, 0)] - found[marker]).is_empty()


@pytest.mark.parametrize("args", [["rhigh", "w=0.5u", "bends=4"], ["rhigx", "w=0.5u"]])
def test_unknown_device_or_parameter_fails(tmp_path, args, capsys):
    path = tmp_path / "r.gds"
    assert pcell.main([str(path), "r_feed", *args]) == 1
    assert not path.exists()
    assert "pcell:" in capsys.readouterr().err


@pytest.mark.parametrize("args", [[], ["r.gds", "r_feed"], ["r.gds", "r_feed", "rhigh", "w"]])
def test_bad_command_line_fails(args):
    assert pcell.main(args) == 2


# The kit's library writes each preprocessed module to the temporary folder under a fixed name.
# A directory of that name stands for another build's file in the way: the draw must not touch it.
def test_kit_modules_go_to_a_folder_of_their_own(tmp_path):
    shared = tmp_path / "tmp"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    script = Path(__file__).resolve().parents[1] / "layout" / "pcell.py"
    out = tmp_path / "r.gds"
    done = subprocess.run([sys.executable, str(script), str(out), "r_feed", "rhigh", "w=0.5u", "l=2u", "b=0"],
                          env={**os.environ, "TMPDIR": str(shared)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.exists()
    assert sorted(path.name for path in shared.iterdir()) == ["via_stack_code_pre.py"]
