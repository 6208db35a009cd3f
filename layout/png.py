"""Writes a small PNG of build/gds/pa_core.gds."""

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/pa_core.gds'
    png = sys.argv[2] if len(sys.argv) > 2 else 'doc/pa_core_layout.png'
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 900)


if __name__ == '__main__':
    main()
