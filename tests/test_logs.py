import pathlib
import sys

import pytest

from hurpi import logs

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model_table  # noqa: E402


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ngspice says hello\ntx_il_error_db = 0.0004\nrx_knee_v = 1.7\n")
    assert logs.read_figures(log, "tx_il_error_db") == {"tx_il_error_db": 0.0004, "rx_knee_v": 1.7}
    with pytest.raises(logs.LogError, match="no sp_error_db"):
        logs.read_figures(log, "sp_error_db")
    log.write_text("tx_il_error_db = 4e-4x\n")
    with pytest.raises(logs.LogError, match="not a number"):
        logs.read_figures(log, "tx_il_error_db")
    with pytest.raises(logs.LogError, match="cannot read"):
        logs.read_figures(tmp_path / "missing.log", "tx_il_error_db")


def test_model_table_needs_each_parameter(tmp_path):
    for corner in model_table.CORNERS:
        log = tmp_path / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("tx_il_error_db = 0.0004\ntx_far_ron_ohm = 2.4\n")
    assert model_table.main([str(tmp_path), "--run", "x", "--output", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
