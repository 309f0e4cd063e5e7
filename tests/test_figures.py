import numpy as np
import pytest

from hurpi import budget, figures, rf
from hurpi.touchstone import write_touchstone

FREQ = np.linspace(2.30e9, 2.60e9, 61)


def run(capsys, *args):
    code = figures.main(list(args))
    captured = capsys.readouterr()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    return code, printed, captured.err


def test_sp_transmit_mode_matches_the_budget(tmp_path, capsys):
    net = budget.plan("ss_hot", "high")
    matrix = budget.s_matrix(net, "tx", FREQ)
    path = tmp_path / "sp_tx.s3p"
    write_touchstone(path, FREQ, matrix)
    code, printed, _ = run(capsys, "sp", "--mode", "tx", str(path))
    assert code == 0
    assert printed["il_db"] == pytest.approx(budget.insertion_loss(net, "tx"), abs=1e-4)
    assert printed["iso_db"] == pytest.approx(budget.worst_isolation(net), abs=0.05)
    inside = (FREQ >= 2.40e9 - 1) & (FREQ <= 2.48e9 + 1)
    expected = max(np.max(rf.return_loss_db(matrix, 1)[inside]), np.max(rf.return_loss_db(matrix, 2)[inside]))
    assert printed["rl_db"] == pytest.approx(expected, abs=1e-4)


def test_sp_receive_mode_and_swapped_ports(tmp_path, capsys):
    net = budget.plan("tt")
    matrix = budget.s_matrix(net, "rx", FREQ)
    path = tmp_path / "sp_rx.s3p"
    write_touchstone(path, FREQ, matrix)
    code, printed, _ = run(capsys, "sp", "--mode", "rx", str(path))
    assert code == 0 and "iso_db" not in printed
    assert printed["il_db"] == pytest.approx(budget.insertion_loss(net, "rx"), abs=1e-4)

    swapped = matrix[:, [0, 2, 1]][:, :, [0, 2, 1]]
    write_touchstone(path, FREQ, swapped)
    _, printed_swapped, _ = run(capsys, "sp", "--mode", "rx", str(path))
    assert printed_swapped["il_db"] > printed["il_db"] + 20


def test_sp_reads_the_forward_direction(tmp_path, capsys):
    matrix = np.zeros((len(FREQ), 3, 3), dtype=complex)
    matrix[:, 0, 1], matrix[:, 1, 0] = 0.8, 0.5
    matrix[:, 0, 2], matrix[:, 2, 0] = 0.6, 0.4
    matrix[:, 2, 1], matrix[:, 1, 2] = 0.01, 0.1
    matrix[:, 0, 0], matrix[:, 1, 1], matrix[:, 2, 2] = 0.1, 0.2, 0.3
    path = tmp_path / "directed.s3p"
    write_touchstone(path, FREQ, matrix)
    _, tx, _ = run(capsys, "sp", "--mode", "tx", str(path))
    _, rx, _ = run(capsys, "sp", "--mode", "rx", str(path))
    assert tx["il_db"] == pytest.approx(-20 * np.log10(0.8), abs=1e-4)
    assert tx["iso_db"] == pytest.approx(40.0, abs=1e-4)
    assert tx["rl_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert rx["il_db"] == pytest.approx(-20 * np.log10(0.4), abs=1e-4)
    assert rx["rl_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


@pytest.mark.parametrize("case", ["missing", "two_port", "short_sweep", "garbled"])
def test_sp_failures_exit_nonzero(tmp_path, capsys, cases, case):
    matrix = budget.s_matrix(budget.plan("tt"), "tx", FREQ)
    if case == "missing":
        path = tmp_path / "absent.s3p"
    elif case == "two_port":
        path = cases / "asym_3db.s2p"
    elif case == "short_sweep":
        path = tmp_path / "short.s3p"
        keep = FREQ >= 2.42e9
        write_touchstone(path, FREQ[keep], matrix[keep])
    else:
        path = tmp_path / "garbled.s3p"
        write_touchstone(path, FREQ, matrix)
        path.write_text(path.read_text().replace("e-", "e_", 1))
    code, printed, error = run(capsys, "sp", "--mode", "tx", str(path))
    assert code == 1 and not printed
    assert error.startswith("sp: ")


def write_sp_wrdata(path, freq, matrix):
    names = [f"S_{i}_{j}" for i in range(1, 4) for j in range(1, 4)]
    columns = [freq]
    for name in names:
        i, j = int(name[2]), int(name[4])
        columns += [matrix[:, i - 1, j - 1].real, matrix[:, i - 1, j - 1].imag]
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.8e")


def test_sp_reads_ngspice_wrdata(tmp_path, capsys):
    net = budget.plan("tt", "low")
    matrix = budget.s_matrix(net, "tx", FREQ)
    write_sp_wrdata(tmp_path / "sp_tx.txt", FREQ, matrix)
    write_touchstone(tmp_path / "sp_tx.s3p", FREQ, matrix)
    _, from_wrdata, _ = run(capsys, "sp", "--mode", "tx", str(tmp_path / "sp_tx.txt"))
    _, from_touchstone, _ = run(capsys, "sp", "--mode", "tx", str(tmp_path / "sp_tx.s3p"))
    assert from_wrdata == pytest.approx(from_touchstone, abs=1e-4)

    text = (tmp_path / "sp_tx.txt").read_text().replace("S_3_2 S_3_2", "S_3_2 S_3_3", 1)
    (tmp_path / "broken.txt").write_text(text)
    code, _, error = run(capsys, "sp", "--mode", "tx", str(tmp_path / "broken.txt"))
    assert code == 1 and "pairs" in error


def test_module_entry_point_exits_nonzero(tmp_path):
    import os
    import subprocess
    import sys
    environment = dict(os.environ, PYTHONPATH=str(figures.__file__).rsplit("/hurpi/", 1)[0])
    result = subprocess.run([sys.executable, "-m", "hurpi.figures", "sp", "--mode", "tx", str(tmp_path / "absent.s3p")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == "" and "sp: " in result.stderr and "no such file" in result.stderr
