# ==============================================================================
# test_generated.py  committed generated files match their generators
# ==============================================================================
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_timing_diagram_generator_runs(tmp_path):
    written = tmp_path / "timing.png"
    subprocess.run([sys.executable, str(ROOT / "tools/plot_timing.py"), str(written)], check=True)
    assert written.stat().st_size > 10000


def test_ideal_lines_are_current(tmp_path):
    written = tmp_path / "lines_ideal.inc"
    subprocess.run([sys.executable, str(ROOT / "tools/lines_ideal.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "benches/blocks/lines_ideal.inc").read_text(), "benches/blocks/lines_ideal.inc is stale: run tools/lines_ideal.py"
