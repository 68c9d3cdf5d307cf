"""Generates doc/cal_core_layout.png from build/gds/cal_core.gds."""
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'


def main():
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, 'build', 'gds', 'cal_core.gds'))
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, 'doc', 'cal_core_layout.png'), 420, 1400)


if __name__ == '__main__':
    main()
