import numpy as np
import pytest

from hurpi import figures, settling


def test_exponential_envelope_settles_at_tau_ln():
    t = np.arange(0, 1e-6, 1e-9)
    edge, tau, step = 200e-9, 50e-9, 6.0
    after = t >= edge
    for sign in (1, -1):
        value = np.where(after, 1.5 + sign * step * np.exp(-(t - edge) / tau), 40.0)
        seconds = settling.settling_time(t, value, 1.5, 0.5, edge, min_hold=100e-9)
        assert seconds == pytest.approx(tau * np.log(step / 0.5), abs=0.5e-9)


def test_not_settled_at_the_end_or_too_late():
    t = np.arange(0, 1e-6, 1e-9)
    value = 1.5 + 6 * np.exp(-t / 50e-9)
    value[-1] += 1.0
    with pytest.raises(settling.NotSettled, match="last sample"):
        settling.settling_time(t, value, 1.5, 0.5)
    late = 1.5 + 6 * np.exp(-t / 380e-9)
    with pytest.raises(settling.NotSettled, match="after settling"):
        settling.settling_time(t, late, 1.5, 0.5, min_hold=100e-9)
    with pytest.raises(settling.NotSettled, match="drifting"):
        settling.settled_level(t, late, 100e-9)


def test_envelope_ignores_dc_and_uneven_steps():
    freq = 2.45e9
    rng = np.random.default_rng(2)
    t = np.sort(rng.uniform(0, 200 / freq, 200 * 16))
    t[0], t[-1] = 0.0, 200 / freq
    amplitude = 0.5 + 0.3 * (t > 100 / freq)
    v = amplitude * np.sin(2 * np.pi * freq * t + 1.0) + 0.4 * np.exp(-t * freq / 30)
    centres, envelope = settling.envelope(t, v, freq)
    assert len(centres) == 200
    assert np.allclose(envelope[:99], 0.5, rtol=2e-2)
    assert np.allclose(envelope[101:], 0.8, rtol=2e-2)


def tone(path, edges, taus, steps, levels, stop=1.6e-6, freq=2.45e9):
    rng = np.random.default_rng(4)
    t = np.arange(0, stop, 1 / (16 * freq))
    t = np.clip(t + rng.uniform(-0.2, 0.2, t.size) / (16 * freq), 0, None)
    t[0] = 0.0
    loss = np.full(t.size, 40.0)
    drift = np.zeros(t.size)
    for edge, tau, step, level in zip(edges, taus, steps, levels):
        after = t >= edge
        loss[after] = level + step * np.exp(-(t[after] - edge) / tau)
        drift[after] = 0.2 * np.exp(-(t[after] - edge) / 20e-9)
    v = 10 ** (-loss / 20) * np.sin(2 * np.pi * freq * t) + drift
    np.savetxt(path, np.column_stack((t, v)))


def run(path, capsys, edges="3e-7,9e-7"):
    code = figures.main(["settle", str(path), "--edges", edges, "--tol", "0.5"])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, printed, captured.err


def test_settle_command_reports_the_worse_edge(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    tone(path, (300e-9, 900e-9), (40e-9, 60e-9), (3.0, -6.0), (1.5, 40.0))
    code, printed, _ = run(path, capsys)
    assert code == 0
    assert float(printed["settle_edge1_us"]) == pytest.approx(40e-3 * np.log(6), abs=2e-3)
    assert float(printed["settle_edge2_us"]) == pytest.approx(60e-3 * np.log(12), abs=2e-3)
    assert float(printed["settle_us"]) == float(printed["settle_edge2_us"])


def test_settle_command_fails_when_never_settled(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    tone(path, (300e-9, 900e-9), (40e-9, 600e-9), (3.0, -6.0), (1.5, 40.0))
    code, printed, error = run(path, capsys)
    assert code == 1 and not printed
    assert error.startswith("settle: never settled after the edge at 9e-07 s")


def test_settle_command_fails_without_a_transition(tmp_path, capsys):
    path = tmp_path / "settle.txt"
    tone(path, (300e-9,), (40e-9,), (0.0,), (40.0,))
    code, _, error = run(path, capsys, edges="3e-7")
    assert code == 1 and "no transition" in error


def test_settle_command_takes_one_file_an_edge_in_both_orders(tmp_path, capsys):
    fast, slow = tmp_path / "fast.txt", tmp_path / "slow.txt"
    tone(fast, (50e-9,), (40e-9,), (3.0,), (1.5,), stop=1.05e-6)
    tone(slow, (50e-9,), (90e-9,), (-6.0,), (1.5,), stop=1.05e-6)
    for first, second in ((fast, slow), (slow, fast)):
        code = figures.main(["settle", str(first), str(second), "--edges", "50e-9,50e-9", "--tol", "0.5"])
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert code == 0
        assert float(printed["settle_us"]) == pytest.approx(90e-3 * np.log(12), abs=2e-3)
