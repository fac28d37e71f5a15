import numpy as np
import pytest

from girb import snm

VDD = 1.8
X = np.linspace(0, VDD, 181)


def inverter(trip=VDD / 2, gain=1000.0, x=X):
    """Piecewise-linear inverter: flat at the rails, slope -gain through the trip point."""
    return np.clip(VDD / 2 - gain * (x - trip), 0, VDD)


def test_known_square_of_a_piecewise_linear_cell():
    # a symmetric cell of gain g has squares of side vdd/2 (1 - 1/g)
    for gain in (3.0, 5.0, 10.0):
        curve = inverter(gain=gain)
        upper, lower = snm.lobes(X, curve, curve)
        expected = VDD / 2 * (1 - 1 / gain)
        assert upper == pytest.approx(expected, abs=2e-3)
        assert lower == pytest.approx(expected, abs=2e-3)
        assert snm.static_margin(X, curve, curve) == pytest.approx(expected, abs=2e-3)


def test_unequal_lobes_in_both_orders():
    # steep halves tripping at 0.7 V and 0.9 V: lobes of 0.7 V (upper) and 0.9 V (lower)
    early, late = inverter(trip=0.7), inverter(trip=0.9)
    upper, lower = snm.lobes(X, early, late)
    assert upper == pytest.approx(0.7, abs=0.02)
    assert lower == pytest.approx(0.9, abs=0.02)

    # swapping the halves mirrors the butterfly, so the lobes trade places
    upper, lower = snm.lobes(X, late, early)
    assert upper == pytest.approx(0.9, abs=0.02)
    assert lower == pytest.approx(0.7, abs=0.02)

    assert snm.static_margin(X, early, late) == pytest.approx(0.7, abs=0.02)
    assert snm.static_margin(X, late, early) == pytest.approx(0.7, abs=0.02)


def test_swapped_curves_give_the_same_margin():
    first = inverter(trip=0.8, gain=6.0)
    second = inverter(trip=0.95, gain=4.0)
    assert snm.static_margin(X, first, second) == pytest.approx(snm.static_margin(X, second, first), abs=1e-6)


def test_lost_lobe_is_negative():
    # a half stuck near 0.2 V leaves only the lower lobe
    stuck = 0.2 - 0.01 * X
    upper, lower = snm.lobes(X, stuck, inverter())
    assert upper < -0.5
    assert lower > 0.5
    assert snm.static_margin(X, stuck, inverter()) < 0


def test_write_margin_is_the_narrowest_gap():
    # written half near 0.2 V, other half trips at 0.9 V: the old lobe's gap is 0.7 V
    written = 0.2 - 0.01 * X
    margin = snm.write_margin(X, written, inverter(trip=0.9))
    assert margin == pytest.approx(0.7, abs=0.03)

    # a write that leaves both lobes in place has a negative margin
    assert snm.write_margin(X, inverter(), inverter()) < -0.5


@pytest.mark.parametrize("change, message", [
    (lambda x, a, b: (x, np.where(x > 1.0, np.nan, a), b), "NaN"),
    (lambda x, a, b: (x[:5], a[:5], b[:5]), "points"),
    (lambda x, a, b: (x[::-1], a, b), "increasing"),
    (lambda x, a, b: (x ** 1.2 / VDD ** 0.2, a, b), "evenly"),
    (lambda x, a, b: (x, a[:-1], b), "curves have"),
    (lambda x, a, b: (x, a + 0.3 * (np.abs(x - 1.2) < 0.1), b), "not monotonic"),
])
def test_garbled_sweeps_fail(change, message):
    x, a, b = change(X, inverter(), inverter())
    with pytest.raises(snm.SweepError, match=message):
        snm.lobes(x, a, b)


def write_bench_files(folder, hold, read, write_low, write_high):
    curves = {"hold": (hold, hold), "read": (read, read),
              "write_bl": (write_low, write_high), "write_blb": (write_high, write_low)}
    for mode, name in snm.SWEEPS.items():
        a, b = curves[mode]
        lines = [" v-sweep v(qa) v(qb)"] + [f" {x:.6e} {p:.6e} {q:.6e}" for x, p, q in zip(X, a, b)]
        (folder / name).write_text("\n".join(lines) + "\n")


def test_command_prints_the_three_margins(tmp_path, capsys):
    write_bench_files(tmp_path, inverter(gain=10.0), inverter(gain=5.0), 0.2 - 0.01 * X, inverter(trip=0.9))
    assert snm.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_mv"]) == pytest.approx(810, abs=3)
    assert float(printed["read_mv"]) == pytest.approx(720, abs=3)
    assert float(printed["write_mv"]) == pytest.approx(700, abs=30)


def test_command_fails_on_a_missing_sweep(tmp_path, capsys):
    write_bench_files(tmp_path, inverter(), inverter(), 0.2 - 0.01 * X, inverter())
    (tmp_path / snm.SWEEPS["read"]).unlink()
    assert snm.main([str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


def test_command_fails_on_a_garbled_file(tmp_path):
    write_bench_files(tmp_path, inverter(), inverter(), 0.2 - 0.01 * X, inverter())
    path = tmp_path / snm.SWEEPS["hold"]
    lines = path.read_text().splitlines()
    lines[40] = " 4.0e-01 oops 1.0"
    path.write_text("\n".join(lines))
    assert snm.main([str(tmp_path)]) != 0

    path.write_text(" v-sweep v(qa)\n" + "\n".join(f" {x} {x}" for x in X))
    assert snm.main([str(tmp_path)]) != 0


def test_command_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0
