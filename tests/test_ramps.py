import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.ramps import CASES, case_figures, measure, reference_time
from pawl.waveform import write

ROOT = pathlib.Path(__file__).parent.parent
LN100 = np.log(100)
VDD = 1.8


def rise(time, start, tau, level=1.0):
    elapsed = np.clip(time - start, 0, None)
    return level * (1 - np.exp(-elapsed / tau))


def ring(time, start, tau, period, level=1.0):
    elapsed = np.clip(time - start, 0, None)
    return level * (1 - np.exp(-elapsed / tau) * np.cos(2 * np.pi * elapsed / period))


def ring_peak(tau, period, level=1.0):
    # first maximum of 1 - exp(-t/tau) cos(wt), where tan(wt) = -1/(w tau)
    omega_tau = 2 * np.pi * tau / period
    time = (np.pi - np.arctan(1 / omega_tau)) * tau / omega_tau
    return level * (1 + np.exp(-time / tau) * omega_tau / np.sqrt(1 + omega_tau**2))


def ramp_record(ramp, tau=2e-6, delay=0.0, vdd=VDD, pulse=0.0, period=None):
    """A ramp from 0 V to vdd over ramp seconds; VREF starts delay after the source passes 1.62 V."""
    start = ramp * min(1.62, vdd) / vdd + delay
    # fine steps after the start, as a simulator takes them
    time = np.concatenate((np.linspace(0, start, 2001)[:-1], np.linspace(start, ramp + 100e-6, 20001)))
    supply = np.clip(time / ramp, 0, 1) * vdd
    vref = ring(time, start, tau, period) if period else rise(time, start, tau)
    # a pulse of known height while the supply is under 0.5 V
    vref = vref + pulse * ((supply > 0.2) & (supply < 0.5))
    return time, vref, supply, supply.copy()


def drop_record(low, tau=2e-6, vdd=VDD):
    """The supply drops at 50 us to low over 1 us, stays 10 us, and is back at 62 us."""
    time = np.linspace(0, 150e-6, 15001)
    supply = np.interp(time, [0, 50e-6, 51e-6, 61e-6, 62e-6, 150e-6], [vdd, vdd, low, low, vdd, vdd])
    # VREF falls to 0.5 V in the dropout and comes back from the source's return
    vref = np.where(time < 51e-6, 1.0, 0.5 + 0.5 * rise(time, 62e-6, tau))
    return time, vref, supply, supply.copy()


def folder_of(tmp_path, records):
    for name, (time, vref, vdd, supply) in records.items():
        write(tmp_path / f"ramps_{name}.data", "time", time, {"v(vref)": vref, "v(vdd)": vdd, "v(supply)": supply})
    return tmp_path


def six(**changes):
    records = {
        "ramp_1us": ramp_record(1e-6),
        "ramp_100us": ramp_record(100e-6),
        "ramp_1ms": ramp_record(1e-3),
        "ramp_10ms": ramp_record(10e-3),
        "drop_1v2": drop_record(1.2),
        "drop_0v9": drop_record(0.9),
    }
    records.update(changes)
    return records


def run_ramps(folder):
    return subprocess.run(
        [sys.executable, "-m", "pawl.ramps", str(folder)], cwd=ROOT, capture_output=True, text=True
    )


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# reference times

def test_level_reference_is_the_source_passing_1v62():
    time, _, _, supply = ramp_record(100e-6)
    assert reference_time(time, supply, "level") == pytest.approx(90e-6, abs=1e-9)


def test_level_reference_at_a_lower_supply_is_its_final_value():
    time, _, _, supply = ramp_record(100e-6, vdd=1.6)
    assert reference_time(time, supply, "level") == pytest.approx(100e-6, abs=1e-8)


def test_start_reference_is_the_ramp_start():
    time = np.linspace(0, 50e-6, 5001)
    supply = np.interp(time, [0, 5e-6, 6e-6, 50e-6], [0, 0, VDD, VDD])
    assert reference_time(time, supply, "start") == pytest.approx(5e-6, abs=1e-8)


def test_return_reference_is_the_source_back_at_its_final_value():
    time, _, _, supply = drop_record(0.9)
    assert reference_time(time, supply, "return") == pytest.approx(62e-6, abs=1e-8)


@pytest.mark.parametrize("how", ["start", "level"])
def test_ramp_reference_of_a_supply_already_up_fails(how):
    time = np.linspace(0, 50e-6, 501)
    with pytest.raises(MeasurementError, match="ramp up from zero"):
        reference_time(time, np.full_like(time, VDD), how)


def test_return_reference_without_a_dropout_fails():
    time, _, _, supply = ramp_record(100e-6)
    with pytest.raises(MeasurementError, match="drop out"):
        reference_time(time, supply, "return")


# known answers

def test_settling_counts_from_the_source_passing_1v62():
    time, vref, vdd, supply = ramp_record(100e-6, tau=2e-6, delay=3e-6)
    settling, over, low = case_figures(time, vref, vdd, supply, "level")
    assert settling == pytest.approx(3 + 2 * LN100, abs=0.01)
    assert over == pytest.approx(0.0, abs=1e-9)
    assert low == pytest.approx(0.0, abs=1e-12)


def test_settling_after_a_dropout_counts_from_the_return():
    time, vref, vdd, supply = drop_record(1.2, tau=3e-6)
    settling, _, low = case_figures(time, vref, vdd, supply, "return")
    # from 0.5 V back to 1.0 V with 3 us: within 1% after 3 ln 50 us
    assert settling == pytest.approx(3 * np.log(50), abs=0.01)
    assert low is None


def test_ring_gives_its_overshoot():
    time, vref, vdd, supply = ramp_record(100e-6, tau=2e-6, period=4e-6)
    _, over, _ = case_figures(time, vref, vdd, supply, "level")
    assert over == pytest.approx(100 * (ring_peak(2e-6, 4e-6) - 1), abs=0.01)


def test_pulse_at_low_supply_gives_its_height():
    time, vref, vdd, supply = ramp_record(100e-6, pulse=0.3)
    assert case_figures(time, vref, vdd, supply, "level")[2] == pytest.approx(0.3, abs=1e-12)


def test_start_that_stays_low_fails():
    time, vref, vdd, supply = ramp_record(100e-6)
    with pytest.raises(MeasurementError, match="never enters its band"):
        case_figures(time, 0.05 + 0 * vref, vdd, supply, "level")


# worst cases over the records, in both orders

@pytest.mark.parametrize("slow", ["ramp_1ms", "drop_0v9"])
def test_worst_settling_is_the_slowest_case(tmp_path, slow):
    changes = {"ramp_1ms": ramp_record(1e-3, tau=4e-6)} if slow == "ramp_1ms" else {"drop_0v9": drop_record(0.9, tau=4e-6)}
    result = figures(run_ramps(folder_of(tmp_path, six(**changes))).stdout)
    expected = 4 * LN100 if slow == "ramp_1ms" else 4 * np.log(50)
    assert result["settle_us"] == pytest.approx(expected, abs=0.01)
    assert result[f"settle_{slow}_us"] == result["settle_us"]


@pytest.mark.parametrize(
    "first, second", [(2e-6, 1e-6), (1e-6, 2e-6)], ids=["larger_first", "larger_second"]
)
def test_worst_overshoot_in_either_order(tmp_path, first, second):
    changes = {
        "ramp_100us": ramp_record(100e-6, tau=first, period=4e-6),
        "ramp_1ms": ramp_record(1e-3, tau=second, period=4e-6),
    }
    result = figures(run_ramps(folder_of(tmp_path, six(**changes))).stdout)
    assert result["overshoot_pct"] == pytest.approx(100 * (ring_peak(2e-6, 4e-6) - 1), abs=0.01)
    assert result["overshoot_ramp_100us_pct"] == pytest.approx(100 * (ring_peak(first, 4e-6) - 1), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)], ids=["larger_first", "larger_second"])
def test_worst_low_supply_pulse_in_either_order(tmp_path, first, second):
    changes = {"ramp_1us": ramp_record(1e-6, pulse=first), "ramp_10ms": ramp_record(10e-3, pulse=second)}
    result = figures(run_ramps(folder_of(tmp_path, six(**changes))).stdout)
    assert result["low_vdd_v"] == pytest.approx(0.3, abs=1e-12)


def test_command_line_prints_worst_cases_first(tmp_path):
    result = run_ramps(folder_of(tmp_path, six()))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["overshoot_pct", "settle_us", "low_vdd_v"]
    assert len(names) == 3 + 2 * len(CASES)


# records that cannot be measured

def test_missing_record_fails(tmp_path):
    folder = folder_of(tmp_path, six())
    (folder / "ramps_drop_1v2.data").unlink()
    result = run_ramps(folder)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_record_fails(tmp_path):
    folder = folder_of(tmp_path, six())
    (folder / "ramps_ramp_1ms.data").write_text(" time v(vref) v(vdd) v(supply)\n 0 0 0 0\n 1e-6 x 1 1\n")
    result = run_ramps(folder)
    assert result.returncode != 0
    assert "is not a number" in result.stderr


def test_missing_vector_fails(tmp_path):
    folder = folder_of(tmp_path, six())
    time, vref, vdd, _ = ramp_record(100e-6)
    write(folder / "ramps_ramp_100us.data", "time", time, {"v(vref)": vref, "v(vdd)": vdd})
    result = run_ramps(folder)
    assert result.returncode != 0
    assert "v(supply)" in result.stderr


def test_record_that_never_comes_up_fails(tmp_path):
    time, vref, vdd, supply = drop_record(0.9)
    vref[time > 51e-6] = 0.05
    result = run_ramps(folder_of(tmp_path, six(drop_0v9=(time, vref, vdd, supply))))
    assert result.returncode != 0
    assert "ramps_drop_0v9.data" in result.stderr
    assert "never enters its band" in result.stderr


def test_record_still_moving_fails(tmp_path):
    result = run_ramps(folder_of(tmp_path, six(ramp_10ms=ramp_record(10e-3, tau=300e-6))))
    assert result.returncode != 0
    assert "still moves" in result.stderr


def test_records_without_a_low_supply_fail(tmp_path):
    records = {name: (time, vref, np.maximum(vdd, 0.9), supply) for name, (time, vref, vdd, supply) in six().items()}
    with pytest.raises(MeasurementError, match="holds VDD under"):
        measure(folder_of(tmp_path, records))


def test_low_supply_counts_from_the_last_low_point():
    # a dropout to 0.5 V: VREF still at 1 V as the supply falls does not count, the pulse after does
    time = np.linspace(0, 150e-6, 15001)
    supply = np.interp(time, [0, 50e-6, 51e-6, 61e-6, 62e-6, 150e-6], [VDD, VDD, 0.5, 0.5, VDD, VDD])
    vref = np.where(time < 51e-6, 1.0, np.where(time < 61.5e-6, 0.2, 0.5 + 0.5 * rise(time, 62e-6, 2e-6)))
    vref[(time > 61e-6) & (time < 61.2e-6)] = 0.25
    assert case_figures(time, vref, supply, supply, "return")[2] == pytest.approx(0.25)
