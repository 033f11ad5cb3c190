import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("core", "bias", "rfin", "loin", "sfbuf")


def test_schematics_are_their_generators_output(tmp_path):
    shutil.copytree(ROOT / "cells" / "drafting", tmp_path / "cells" / "drafting")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    subprocess.run(["make", "--no-print-directory", "schematics"], cwd=tmp_path, check=True, capture_output=True)
    written = sorted(path.stem for path in (tmp_path / "cells").glob("*.sch"))
    assert written == sorted(CELLS)
    for cell in CELLS:
        assert (tmp_path / "cells" / f"{cell}.sch").read_text() == (ROOT / "cells" / f"{cell}.sch").read_text(), cell
