# ==============================================================================
# test_generated.py  committed generated files match their generators
# ==============================================================================
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_stability_bench_is_current(tmp_path):
    if not (ROOT / "build/netlists/zp_acc.spice").is_file():
        raise AssertionError("build/netlists is missing: run make netlists first")
    written = tmp_path / "stability.sp"
    subprocess.run([sys.executable, str(ROOT / "tools/gen_stability.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "benches/stability.sp").read_text(), "benches/stability.sp is stale: run tools/gen_stability.py"


def test_timing_diagram_generator_runs(tmp_path):
    written = tmp_path / "timing.png"
    subprocess.run([sys.executable, str(ROOT / "tools/plot_timing.py"), str(written)], check=True)
    assert written.stat().st_size > 10000
