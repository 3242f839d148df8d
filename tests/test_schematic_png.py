# ----------------------------------------------------------------------------
# test_schematic_png.py    Inline styles of the schematic renderer
# ----------------------------------------------------------------------------
import subprocess
import sys

import pytest

from support import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from schematic_png import inline_styles  # noqa: E402

SVG = """<svg>
<style type="text/css">
.l1{
  stroke: #0055ee;
}
.l4{
  stroke: #229900;
}
</style>
<path class="l4" d="M0 0L1 1"/>
<path class="l1" d="M1 1L2 2"/>
<text fill="#000000" font-size="10">MP1</text>
</svg>
"""


def test_classes_become_their_own_styles():
    svg = inline_styles(SVG)
    assert '<path style="stroke: #229900;" d="M0 0L1 1"/>' in svg
    assert '<path style="stroke: #0055ee;" d="M1 1L2 2"/>' in svg
    assert "<style" not in svg and "class=" not in svg
    assert '<text font-family="DejaVu Sans" fill=' in svg


def test_unknown_layer_fails():
    with pytest.raises(ValueError, match="l7"):
        inline_styles(SVG.replace('class="l1"', 'class="l7"'))


def test_svg_without_styles_fails():
    with pytest.raises(ValueError, match="no layer styles"):
        inline_styles("<svg><path class=\"l1\" d=\"M0 0\"/></svg>")


def test_missing_schematic_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "schematic_png.py"),
                             str(tmp_path / "none.sch"), str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no such schematic" in result.stderr
    assert not (tmp_path / "out.png").exists()
