# ==============================================================================
# test_plot_eyes.py    the eye figure script on a saved synthetic run
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import eye, phase_pulse

SCRIPT = Path(__file__).resolve().parents[1] / "doc/figures/plot_eyes.py"


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("plot_eyes", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_centred_fold_puts_the_sampling_phase_in_the_middle(script):
    phase = eye.phase_grid()
    values = np.arange(phase.size, dtype=float)
    late, early = script.centred(phase, values)
    assert late[0][-1] == 0.0 and late[1][-1] == 31
    assert late[0].min() > -0.5 and early[0].max() == pytest.approx(0.5)
    # the bin 31/32 UI before the opening is drawn 1/32 UI after it
    assert early[0][0] == pytest.approx(1 / 32) and early[1][0] == 0


def test_figure_from_a_run_folder(script, tmp_path, monkeypatch):
    rng = np.random.default_rng(5)
    bits = np.sign(rng.standard_normal((32, 40))).astype(int)
    samples = 0.05 * bits + 0.005 * rng.standard_normal((32, 40))
    np.savez(tmp_path / script.EYES, phase_ui=eye.phase_grid(), sampling_bin=31,
             transistor=samples, model=1.1 * samples, transistor_bit=bits, model_bit=bits,
             height_v=np.array([0.08, 0.088]), width_ui=np.array([1.0, 1.0]))
    output = tmp_path / "eyes.png"
    monkeypatch.setattr("sys.argv", ["plot_eyes.py", str(tmp_path), str(output)])
    script.main()
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_folder_without_eyes_fails(script, tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["plot_eyes.py", str(tmp_path), str(tmp_path / "eyes.png")])
    with pytest.raises(SystemExit, match="eyes.npz"):
        script.main()
    assert not (tmp_path / "eyes.png").exists()
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.load_eyes(tmp_path / script.EYES)
