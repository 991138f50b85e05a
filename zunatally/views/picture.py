"""A small PNG of a cell's layout (KLayout, the kit's layer colours), for the
datasheets. The GDS is written to the run folder datasheets/ first (a run-time copy;
build/datasheets unless ZT_RUN_ROOT, zunatally.runs)."""
from pathlib import Path

import klayout.lay as lay

from .. import build, kit, runs

ROOT = Path(__file__).resolve().parents[2]
PX_PER_UM = 60          # 5.04 um rows -> ~300 px tall
MAX_WIDTH = 800         # px; wide cells are drawn smaller
MAX_BYTES = 100_000


def png(cell, path):
    work = runs.folder("datasheets")
    work.mkdir(parents=True, exist_ok=True)
    _, ly, kc = build.build_cell(cell)
    g = work / f"{cell}.gds"
    build.write_if_changed(ly, g)
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.load_layout(str(g), True)
    lyp = kit.pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        v.load_layer_props(str(lyp))
    v.max_hier()
    b = kc.dbbox()
    v.zoom_box(b.enlarged(0.2, 0.2))
    scale = min(PX_PER_UM, MAX_WIDTH / (b.width() + 0.4))
    w = int((b.width() + 0.4) * scale)
    h = int((b.height() + 0.4) * scale)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(path), w, h)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise ValueError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return size
