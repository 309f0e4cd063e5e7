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


def held(path, level, stop=300e-9, freq=2.45e9, drift_db_per_us=0.0):
    rng = np.random.default_rng(6)
    t = np.arange(0, stop, 1 / (16 * freq))
    t = np.clip(t + rng.uniform(-0.2, 0.2, t.size) / (16 * freq), 0, None)
    t[0] = 0.0
    loss = level + drift_db_per_us * t * 1e6
    v = 10 ** (-loss / 20) * np.minimum(t / 5e-9, 1) * np.sin(2 * np.pi * freq * t)
    np.savetxt(path, np.column_stack((t, v)), header="time v(out)", comments="")


def slow_tail(path, edge, tau, step, level, tail_db, tail_tau, stop=1.55e-6, freq=2.45e9):
    rng = np.random.default_rng(8)
    t = np.arange(0, stop, 1 / (16 * freq))
    t = np.clip(t + rng.uniform(-0.2, 0.2, t.size) / (16 * freq), 0, None)
    t[0] = 0.0
    after = t >= edge
    loss = np.full(t.size, 40.0)
    since = t[after] - edge
    loss[after] = level + step * np.exp(-since / tau) + tail_db * np.exp(-since / tail_tau)
    v = 10 ** (-loss / 20) * np.sin(2 * np.pi * freq * t)
    np.savetxt(path, np.column_stack((t, v)), header="time v(out)", comments="")


def run_references(capsys, records, references, edges="50e-9,50e-9"):
    code = figures.main(["settle", *map(str, records), "--edges", edges, "--tol", "0.5",
                         "--reference", *map(str, references)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}, captured.err


def test_reference_catches_a_slow_tail(tmp_path, capsys):
    # 1.2 db left after the fast part, decaying over 600 ns, reads within 0.5 db at 600 ns ln(1.2/0.5)
    record, reference = tmp_path / "tx.txt", tmp_path / "tx_reference.txt"
    slow_tail(record, 50e-9, 30e-9, 6.0, 1.5, 1.2, 600e-9)
    held(reference, 1.5)
    code, printed, _ = run_references(capsys, [record], [reference], edges="50e-9")
    assert code == 0
    expected = 600e-3 * np.log(1.2 / 0.5)
    assert printed["settle_us"] == pytest.approx(expected, abs=0.01)
    assert printed["settle_reference1_db"] == pytest.approx(1.5, abs=0.01)
    assert printed["settle_edge1_tail_db"] == pytest.approx(1.2 * np.exp(-1.45e-6 / 600e-9), abs=0.01)

    # a 3 us tail drifts too slowly for the own-tail check of a 1.05 us record to see
    short = tmp_path / "short.txt"
    slow_tail(short, 50e-9, 30e-9, 6.0, 1.5, 1.2, 3e-6, stop=1.05e-6)
    code = figures.main(["settle", str(short), "--edges", "50e-9", "--tol", "0.5"])
    own = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0 and float(own["settle_us"]) < 0.2
    slow_tail(record, 50e-9, 30e-9, 6.0, 1.5, 1.2, 3e-6)
    code, printed, error = run_references(capsys, [record], [reference], edges="50e-9")
    assert code == 1 and not printed and "never settled" in error


def test_reference_twice_as_slow_reads_twice_as_late(tmp_path, capsys):
    records = [tmp_path / "fast.txt", tmp_path / "slow.txt"]
    references = [tmp_path / "fast_reference.txt", tmp_path / "slow_reference.txt"]
    slow_tail(records[0], 50e-9, 30e-9, 6.0, 1.5, 1.2, 300e-9)
    slow_tail(records[1], 50e-9, 30e-9, -6.0, 2.5, 1.2, 600e-9)
    held(references[0], 1.5)
    held(references[1], 2.5)
    for order in ((0, 1), (1, 0)):
        code, printed, _ = run_references(capsys, [records[i] for i in order], [references[i] for i in order])
        assert code == 0
        edges = [printed["settle_edge1_us"], printed["settle_edge2_us"]]
        fast, slow = (edges if order == (0, 1) else edges[::-1])
        assert slow == pytest.approx(2 * fast, rel=0.03)
        assert printed["settle_us"] == pytest.approx(600e-3 * np.log(1.2 / 0.5), abs=0.01)


def test_reference_too_late_or_swapped_fails(tmp_path, capsys):
    records = [tmp_path / "tx.txt", tmp_path / "rx.txt"]
    references = [tmp_path / "tx_reference.txt", tmp_path / "rx_reference.txt"]
    slow_tail(records[0], 50e-9, 30e-9, 6.0, 1.5, 1.2, 300e-9)
    slow_tail(records[1], 50e-9, 30e-9, -6.0, 2.5, 0.0, 300e-9)
    held(references[0], 1.5)
    held(references[1], 2.5)
    code, _, error = run_references(capsys, records, references[::-1])
    assert code == 1 and "never settled after the edge at 5e-08 s" in error

    # a 1.2 us tail reads late, past the 1 us row, instead of settled
    slow_tail(records[0], 50e-9, 30e-9, 6.0, 1.5, 1.2, 1.2e-6)
    code, printed, _ = run_references(capsys, records, references)
    assert code == 0
    assert printed["settle_us"] == pytest.approx(1.2 * np.log(1.2 / 0.5), abs=0.01)


def test_reference_drifting_or_missing_or_garbled_fails(tmp_path, capsys):
    record, reference = tmp_path / "tx.txt", tmp_path / "tx_reference.txt"
    slow_tail(record, 50e-9, 30e-9, 6.0, 1.5, 0.0, 300e-9)
    held(reference, 1.5, drift_db_per_us=2.0)
    code, _, error = run_references(capsys, [record], [reference], edges="50e-9")
    assert code == 1 and "reference not settled" in error

    code, _, error = run_references(capsys, [record], [tmp_path / "absent.txt"], edges="50e-9")
    assert code == 1 and "no such file" in error

    held(reference, 1.5)
    reference.write_text(reference.read_text().replace("e-", "e_", 3))
    code, _, error = run_references(capsys, [record], [reference], edges="50e-9")
    assert code == 1 and "non-numeric" in error

    held(reference, 1.5, stop=150e-9)
    code, _, error = run_references(capsys, [record], [reference], edges="50e-9")
    assert code == 1 and "at least 200.0 ns" in error

    held(reference, 1.5)
    code, _, error = run_references(capsys, [record, record], [reference])
    assert code == 1 and "1 references for 2 edges" in error
