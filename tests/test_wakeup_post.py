# ==============================================================================
# test_wakeup_post.py  wake-up bench post-processing on a written run
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wakeup_post  # noqa: E402

from measure import record  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

STEP = 0.1e-9
LOG = """Initial Transient Solution
OSDI(debug) n.xsoaprobe.nsg13_lv_nmos: PSP103VA: Vgs=1.70241 has exceeded Vgs_max=1.6
OSDI(debug) n.xdut.xacc.xmcop.nsg13_lv_nmos: PSP103VA: Vgd=1.65 has exceeded Vgd_max=1.6
Total analysis time (seconds) = 1000
Transient iterations = 98765
Transient timepoints = 43210
"""


def pulsed(time, level):
    """A boosted line high at level for the first 10 ns of every 25 ns."""
    return np.where(np.mod(time, 25e-9) < 10e-9, level, 0.0)


def write_run(folder, wake=1.2e-6, moving=False, log=LOG, stress=True, drift=0.0):
    """Supply current 0.1 uA in power-down and 6 mA running, reached at pd + wake; common mode 0.6 V,
    rising by drift over the last 0.6 us."""
    time = np.arange(0, wakeup_post.RUN_END + STEP / 2, STEP)
    current = np.where(time < wakeup_post.PD_FALL + 5e-9, 0.1e-6, 3e-3)
    current = np.where(time >= wakeup_post.PD_FALL + wake, 6e-3, current)
    if moving:
        current = current + 1e-3 * np.clip((time - 2.5e-6) / 0.5e-6, 0, 1)
    mode = np.full_like(time, 0.6) + (drift * np.clip((time - 2.4e-6) / 0.6e-6, 0, 1) if drift else 0.0)
    header = "time i(vdd) v(outp) v(outn) v(bias_ok)"
    rows = np.column_stack([time, -current, mode + 0.1, mode - 0.1, np.ones_like(time)])
    np.savetxt(folder / "wakeup.txt", rows, header=header, comments="", fmt="%.9e")
    if stress:
        nodes = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"] + [f"v(xdut.{node})" for node in record.SWITCHED_NODES]
        lines = [f"v(xdut.{line})" for line in record.LINES]
        # every switched node at 0.6 V but one at 0.3 V; every line at 1.53 V but kc at 1.56 V and e2 at 1.51 V
        levels = {"v(xdut.kc)": 1.56, "v(xdut.e2)": 1.51}
        columns = [time] + [np.full_like(time, 0.3 if name == "v(xdut.t2n)" else 0.6) for name in nodes]
        columns += [pulsed(time, levels.get(name, 1.53)) for name in lines]
        np.savetxt(folder / "stress.txt", np.column_stack(columns), header=" ".join(["time", *nodes, *lines]),
                   comments="", fmt="%.9e")
    (folder / "run.log").write_text(log)


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figures_of_a_known_run(run_folder, capsys):
    write_run(run_folder, wake=1.2e-6)
    wakeup_post.main()
    figures = printed(capsys)
    assert figures["wake_us"] == pytest.approx(1.2, abs=0.051)
    assert figures["idd_run_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["idd_pd_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["soa_reports"] == 1
    assert figures["line_high_v"] == pytest.approx(1.56, abs=1e-6)
    assert figures["line_level_min_v"] == pytest.approx(1.51, abs=1e-6)
    assert figures["line_level_max_v"] == pytest.approx(1.56, abs=1e-6)
    assert figures["output_cm_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["switch_stress_v"] == pytest.approx(1.26, abs=1e-6)
    assert figures["cpu_s_per_period"] == pytest.approx(1000 / 50, rel=1e-3)


def test_common_mode_still_rising_shows_as_drift(run_folder, capsys):
    write_run(run_folder, drift=12e-3)
    wakeup_post.main()
    figures = printed(capsys)
    # the last ten periods of the 0.6 us ramp carry 10 / 12 of it, less half a period at each end
    assert figures["output_cm_drift_mv"] == pytest.approx(12 * 10 / 12, abs=0.05)
    assert "wake_us" not in figures


def test_later_wake_reads_later(run_folder, capsys):
    write_run(run_folder, wake=2.0e-6)
    wakeup_post.main()
    assert printed(capsys)["wake_us"] == pytest.approx(2.0, abs=0.051)


def test_run_still_moving_gives_no_wake_figure_but_the_others(run_folder, capsys):
    write_run(run_folder, moving=True)
    wakeup_post.main()
    out = capsys.readouterr().out
    assert "no wake_us" in out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert "wake_us" not in figures
    assert figures["soa_reports"] == 1
    assert figures["idd_pd_ua"] == pytest.approx(0.1, rel=1e-3)


def test_missing_stress_table_fails(run_folder):
    write_run(run_folder, stress=False)
    with pytest.raises(MeasureError):
        wakeup_post.main()


def test_log_without_soa_probe_fails(run_folder):
    write_run(run_folder, log=LOG.replace("xsoaprobe", "xother"))
    with pytest.raises(MeasureError):
        wakeup_post.main()
