#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# schematic_png.py    Renders an xschem schematic to a small PNG
# ----------------------------------------------------------------------------
# Usage: schematic_png.py SCHEMATIC PNG
# ImageMagick's own SVG renderer stops on xschem's per-layer CSS classes
# ("vector graphics nested too deeply") and maps Sans-Serif to a symbol font,
# so the classes are written out as inline styles and the font is named.

import os
import re
import subprocess
import sys
import tempfile

FONT = "DejaVu Sans"


def inline_styles(svg):
    rules = dict(re.findall(r"\.(l\d+)\s*\{([^}]*)\}", svg))
    if not rules:
        raise ValueError("no layer styles in the SVG")

    def style(match):
        layer = match.group(1)
        if layer not in rules:
            raise ValueError(f"layer class {layer} has no style")
        return 'style="%s"' % " ".join(rules[layer].split())

    svg = re.sub(r'class="(l\d+)"', style, svg)
    svg = re.sub(r"<style.*?</style>", "", svg, flags=re.S)
    return svg.replace("<text ", f'<text font-family="{FONT}" ')


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: schematic_png.py SCHEMATIC PNG")
    schematic, png = sys.argv[1:]
    if not os.path.isfile(schematic):
        raise SystemExit(f"{schematic}: no such schematic")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")

    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "raw.svg")
        flat = os.path.join(work, "flat.svg")
        # the kit's xschemrc makes a simulations folder under $PWD
        subprocess.run(["xschem", "-n", "-x", "-q", "--rcfile", rcfile, "--tcl", "set dark_colorscheme 0",
                        "--svg", "--plotfile", raw, os.path.abspath(schematic)], check=True, cwd=work,
                       env=dict(os.environ, PWD=work))
        if not os.path.isfile(raw):
            raise SystemExit(f"xschem wrote no SVG for {schematic}")
        with open(raw) as source, open(flat, "w") as target:
            target.write(inline_styles(source.read()))

        # 200 dpi keeps the 0.2 size texts readable, 64 colours keep the file small
        subprocess.run(["convert", "-density", "200", flat, "-trim", "+repage", "-bordercolor", "white",
                        "-border", "20", "-colors", "64", "-depth", "8", "PNG8:" + png], check=True)


if __name__ == "__main__":
    main()
