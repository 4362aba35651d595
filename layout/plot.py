import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout/core.gds"
PICTURE = ROOT / "doc/core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# pya.LayoutView needs the klayout application, so this file runs itself again inside it
if "pya" not in sys.modules:
    if not LAYOUT.exists():
        raise SystemExit(f"{LAYOUT} is missing; run layout/core.py first")
    done = subprocess.run(["klayout", "-zz", "-r", __file__], check=False)
    if done.returncode or not PICTURE.exists():
        raise SystemExit("klayout did not write the picture")
    print(f"{PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")
    raise SystemExit(0)

import pya

PICTURE.unlink(missing_ok=True)
view = pya.LayoutView()
view.load_layout(str(LAYOUT), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the implants and markers hide the devices at this scale
hidden = {14, 7, 40, 51, 52, 63, 111, 128, 28, 32, 189, 235}
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info[0] not in hidden and info[1] in (0, 25)
view.zoom_fit()
view.save_image(str(PICTURE), 1400, 900)
