# ==============================================================================
# test_plot_bathtub.py    bathtub figure from model bench run folders
# ==============================================================================

import subprocess
import sys
from pathlib import Path

from model import ber
from test_ber import bathtub_sweep

SCRIPT = Path(__file__).resolve().parent.parent / "doc/figures/plot_bathtub.py"


def plot(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_figure_from_two_run_folders(tmp_path):
    folders = [tmp_path / corner for corner in ("tt", "ss_hot")]
    for folder in folders:
        folder.mkdir()
        ber.write_bathtub(folder / "bathtub.csv", bathtub_sweep(), folder.name)
    output = tmp_path / "bathtub.png"
    done = plot(*folders, "--run", "typed sweep", "--output", output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_or_garbled_run_fails(tmp_path):
    output = tmp_path / "bathtub.png"
    assert plot(tmp_path / "absent", "--run", "none", "--output", output).returncode != 0
    (tmp_path / "bathtub.csv").write_text("corner,offset\ntt,0\n")
    done = plot(tmp_path, "--run", "garbled", "--output", output)
    assert done.returncode != 0 and "bathtub table" in done.stderr
    assert not output.exists()
