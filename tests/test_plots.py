import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"

PN_FIGURES = {"tt": (2.390, -110.8), "slow": (2.316, -111.0), "fast": (2.464, -110.6)}


def plots(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), "--run", "test run"],
                          capture_output=True, text=True)


def pn_folder(tmp_path, garbled=None):
    for corner, (f0, noise) in PN_FIGURES.items():
        folder = tmp_path / "run" / "spec" / "pn" / corner
        folder.mkdir(parents=True)
        value = "-1l0.8" if corner == garbled else noise
        (folder / "post.log").write_text(f"f0_ghz = {f0}\npn_1mhz_dbc = {value}\n")
    return tmp_path / "run"


def test_phase_noise_from_printed_figures(tmp_path):
    result = plots(pn_folder(tmp_path), "--out", tmp_path, "--only", "phase_noise")
    assert result.returncode == 0, result.stderr
    picture = tmp_path / "phase_noise.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 150_000


def test_a_garbled_figure_fails_and_draws_nothing(tmp_path):
    result = plots(pn_folder(tmp_path, garbled="slow"), "--out", tmp_path, "--only", "phase_noise")
    assert result.returncode != 0
    assert "pn/slow/post.log" in result.stderr and "not a number" in result.stderr
    assert not (tmp_path / "phase_noise.png").exists()


def test_every_plot_without_its_inputs_fails(tmp_path):
    (tmp_path / "run").mkdir()
    result = plots(tmp_path / "run", "--out", tmp_path)
    assert result.returncode != 0
    assert "5 of 5 plots not made" in result.stderr
    assert not list(tmp_path.glob("*.png"))
