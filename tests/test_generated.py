import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


import pytest


@pytest.mark.parametrize("generator", ["gen_column_cells.py", "gen_timing.py"])
def test_schematics_match_their_generator(tmp_path, generator):
    subprocess.run([sys.executable, str(ROOT / "xschem" / generator), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written, "the generator wrote nothing"
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
