# ==============================================================================
# test_sfdr_post.py  SFDR bench post-processing on a written run
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import sfdr_post  # noqa: E402
from test_record import bench_table  # noqa: E402

from measure import record  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

NAMES = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(dac_clk)", "v(xdut.kc)"]
LINE_NAMES = [f"v(xdut.{line})" for line in record.LINES]
LOG = """Initial Transient Solution
OSDI(debug) n.xsoaprobe.nsg13_lv_nmos: PSP103VA: Vgs=1.70241 has exceeded Vgs_max=1.6
Total analysis time (seconds) = 2400
Transient iterations = 98765
Transient timepoints = 43210
"""


def write_run(folder, table, log=LOG, low_line=None):
    """The bench's two tables, with one repeated time point, as ngspice writes at some breakpoints.

    Every boosted line is high at 1.54 V for 10 ns of every 25 ns, and low_line
    at 1.45 V in the last 20 periods only.
    """
    rows = np.column_stack([table[name] for name in NAMES])[::2]
    rows = np.vstack([rows[:10], rows[9:10], rows[10:]])
    np.savetxt(folder / "sfdr.txt", rows, header=" ".join(NAMES), comments="", fmt="%.9e")
    write_lines(folder, rows[:, 0], LINE_NAMES, low_line)
    (folder / "run.log").write_text(log)


def write_lines(folder, time, names, low_line=None):
    """lines.txt with every line high at 1.54 V for 10 ns of every 25 ns, and low_line at 1.45 V in the last 20 periods."""
    high = np.mod(time, 25e-9) < 10e-9
    late = time > time[-1] - 20 * record.PERIOD
    columns = [time] + [np.where(high, np.where(late, 1.45, 1.54) if name == low_line else 1.54, 0.0)
                        for name in names]
    np.savetxt(folder / "lines.txt", np.column_stack(columns), header=" ".join(["time", *names]),
               comments="", fmt="%.9e")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(sfdr_post, "RESET_RELEASE", 0.0)
    monkeypatch.setattr(sfdr_post, "RUNNING_PERIODS", 0)
    monkeypatch.setattr(sfdr_post, "design_gain_db", lambda: 0.0)
    return tmp_path


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_image_levels_and_cost_of_a_written_run(run_folder, capsys):
    write_run(run_folder, bench_table(gain=1.0, image=2e-3))
    sfdr_post.main()
    printed = figures(capsys)
    assert printed["sfdr_dbc"] == pytest.approx(54.0, abs=0.3)
    assert printed["gain_err_db"] == pytest.approx(0.0, abs=0.02)
    assert printed["line_level_min_v"] == pytest.approx(1.54, abs=1e-6)
    assert printed["cpu_s_per_period"] == pytest.approx(2400 / 120, rel=1e-3)
    assert printed["soa_reports"] == 0


def test_a_low_line_in_the_record_sets_the_least_level(run_folder, capsys):
    write_run(run_folder, bench_table(gain=1.0), low_line="v(xdut.kp)")
    sfdr_post.main()
    printed = figures(capsys)
    assert printed["line_level_min_v"] == pytest.approx(1.45, abs=1e-6)
    assert printed["line_level_max_v"] == pytest.approx(1.54, abs=1e-6)


def test_run_without_the_correct_slot_line_fails(run_folder):
    table = bench_table(gain=1.0)
    table["v(xdut.kc)"] = np.zeros_like(table["time"])
    write_run(run_folder, table)
    with pytest.raises(MeasureError):
        sfdr_post.main()


def test_run_without_line_table_fails(run_folder):
    write_run(run_folder, bench_table(gain=1.0))
    (run_folder / "lines.txt").unlink()
    with pytest.raises(MeasureError):
        sfdr_post.main()


def test_run_without_cost_fails(run_folder):
    write_run(run_folder, bench_table(gain=1.0), log=LOG.replace("Transient timepoints", "points"))
    with pytest.raises(MeasureError):
        sfdr_post.main()
