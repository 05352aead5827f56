"""Generator input fault: design/gyrator_core.yaml with one more device (MX, a copy of M7) that the
schematic's placement table does not place.  load_design must refuse it (nothing drawn half)."""
from __future__ import annotations

from pathlib import Path

import yaml


def build(src: Path, out_dir: Path) -> Path:
    y = yaml.safe_load(Path(src).read_text())
    y["devices"]["MX"] = list(y["devices"]["M7"])
    out = Path(out_dir) / "gyrator_core.yaml"
    out.write_text(yaml.safe_dump(y, sort_keys=False))
    return out
