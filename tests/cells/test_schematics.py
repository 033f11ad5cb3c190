import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
GENERATORS = {
    "core": ["core.py"],
    "bias": ["bias.py"],
    "sfbuf": ["sfbuf.py"],
    "rfin": ["coupling.py", "rfin"],
    "loin": ["coupling.py", "loin"],
}


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_schematic_is_its_generator_output(tmp_path, cell):
    shutil.copytree(ROOT / "cells" / "drafting", tmp_path / "cells" / "drafting")
    script, *arguments = GENERATORS[cell]
    subprocess.run([sys.executable, f"cells/drafting/{script}", *arguments], cwd=tmp_path, check=True)
    assert (tmp_path / "cells" / f"{cell}.sch").read_text() == (ROOT / "cells" / f"{cell}.sch").read_text()
