# ==============================================================================
# test_acc_tone_post.py  accumulator tone bench post-processing on a written run
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import acc_tone_post  # noqa: E402
from test_record import accumulator_table  # noqa: E402
from test_sfdr_post import figures, write_lines  # noqa: E402

from measure import record  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

NAMES = ["time", "v(outp)", "v(outn)", "v(hold)", "v(kc)", *record.HELD_INPUTS]
LINE_NAMES = [f"v({line})" for line in record.LINES]
LOG = """Total analysis time (seconds) = 650
Transient iterations = 98765
Transient timepoints = 43210
"""


def write_run(folder, table, log=LOG):
    """The bench's two tables and its log."""
    rows = np.column_stack([table[name] for name in NAMES])[::2]
    np.savetxt(folder / "acc_tone.txt", rows, header=" ".join(NAMES), comments="", fmt="%.9e")
    write_lines(folder, rows[:, 0], LINE_NAMES)
    (folder / "run.log").write_text(log)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(acc_tone_post, "RECORD_START", 2 * record.PERIOD)
    monkeypatch.setattr(acc_tone_post, "RUN_END", 65e-9 * 10)
    return tmp_path


def test_gain_levels_and_cost_of_a_written_run(run_folder, capsys):
    bprime, _, _ = acc_tone_post.coeffs.quantised_coefficients(acc_tone_post.coeffs.capacitor_set())
    write_run(run_folder, accumulator_table(gains=(0.98, 0.98, 0.98), bprime=bprime))
    acc_tone_post.main()
    printed = figures(capsys)
    assert printed["gain_err_db"] == pytest.approx(20 * np.log10(0.98), abs=2e-3)
    assert printed["line_level_min_v"] == pytest.approx(1.54, abs=1e-6)
    assert printed["cpu_s_per_period"] == pytest.approx(650 / 13, rel=1e-3)


def test_run_without_line_table_fails(run_folder):
    write_run(run_folder, accumulator_table())
    (run_folder / "lines.txt").unlink()
    with pytest.raises(MeasureError):
        acc_tone_post.main()


def test_run_without_a_held_input_fails(run_folder):
    table = accumulator_table()
    write_run(run_folder, table)
    text = (run_folder / "acc_tone.txt").read_text().replace("v(t3h)", "v(t3x)", 1)
    (run_folder / "acc_tone.txt").write_text(text)
    with pytest.raises(MeasureError):
        acc_tone_post.main()
