import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pawl import MeasurementError
from pawl.power_down import average, edges, measure, off_figures, wake_figures
from pawl.waveform import write

ROOT = pathlib.Path(__file__).parent.parent
LN100 = np.log(100)
VDD = 1.8
EDGE = 20e-9
FALL1, RISE1, FALL2, RISE2, END = 80e-6, 180e-6, 260e-6, 260.2e-6, 340e-6


def rise(time, start, tau, period=None):
    elapsed = np.clip(time - start, 0, None)
    swing = np.cos(2 * np.pi * elapsed / period) if period else 1.0
    return 1 - np.exp(-elapsed / tau) * swing


def ring_peak(tau, period):
    # first maximum of 1 - exp(-t/tau) cos(wt), where tan(wt) = -1/(w tau)
    omega_tau = 2 * np.pi * tau / period
    time = (np.pi - np.arctan(1 / omega_tau)) * tau / omega_tau
    return 1 + np.exp(-time / tau) * omega_tau / np.sqrt(1 + omega_tau**2)


def gate(time, lows):
    """1 outside the (fall, rise) intervals, 0 inside, with EDGE-long linear edges."""
    level = np.ones_like(time)
    for fall, back in lows:
        level = np.minimum(level, np.clip(1 - (time - fall) / EDGE, 0, 1) + np.clip((time - back) / EDGE, 0, 1))
    return level


def steady_record(off_v=3e-3, off_ua=0.4, off=(3e-6, 2e-6, None), pulse=(1e-6, 2e-6, None)):
    """EN low from FALL1 to RISE1 and from FALL2 to RISE2 on a 1.8 V supply; VREF wakes (delay, tau, ring)."""
    time = np.concatenate((np.linspace(0, FALL2, 26001)[:-1], np.linspace(FALL2, END, 16001)))
    supply = np.clip(time / 10e-6, 0, 1) * VDD
    en = supply * gate(time, [(FALL1, RISE1), (FALL2, RISE2)])
    vref = np.ones_like(time)
    down = (time >= FALL1) & (time < RISE1)
    vref[down] = off_v + (1 - off_v) * np.exp(-(time[down] - FALL1) / 0.5e-6)
    delay, tau, period = off
    vref[time >= RISE1] = rise(time[time >= RISE1], RISE1 + delay, tau, period)
    vref[(time >= FALL2) & (time < RISE2)] = 0.0
    delay, tau, period = pulse
    vref[time >= RISE2] = rise(time[time >= RISE2], RISE2 + delay, tau, period)
    # 55 uA on, and while off a 20 uA spike that dies in a few us above the leakage
    current = np.full_like(time, -55e-6)
    current[down] = -(off_ua * 1e-6 + 20e-6 * np.exp(-(time[down] - FALL1) / 2e-6))
    return time, {"v(vref)": vref, "v(en)": en, "v(supply)": supply, "i(vsupply)": current}


def ramp_record(level=1.0, delay=4e-6, tau=1.5e-6, period=None):
    """A 100 us ramp to 1.8 V; EN rises as the supply passes level; VREF starts delay after 1.62 V."""
    time = np.linspace(0, 200e-6, 40001)
    supply = np.clip(time / 100e-6, 0, 1) * VDD
    on = 100e-6 * level / VDD
    en = supply * np.clip((time - on) / EDGE, 0, 1)
    vref = rise(time, max(on, 90e-6) + delay, tau, period)
    return time, {"v(vref)": vref, "v(en)": en, "v(supply)": supply, "i(vsupply)": np.full_like(time, -55e-6)}


def folder_of(tmp_path, steady=None, ramp=None):
    for name, (time, vectors) in (("steady", steady or steady_record()), ("ramp", ramp or ramp_record())):
        write(tmp_path / f"power_down_{name}.data", "time", time, vectors)
    return tmp_path


def run_power_down(folder):
    return subprocess.run(
        [sys.executable, "-m", "pawl.power_down", str(folder)], cwd=ROOT, capture_output=True, text=True
    )


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# pieces

def test_edges_are_found_at_half_the_supply():
    time, vectors = steady_record()
    high, found = edges(time, vectors["v(en)"], vectors["v(supply)"])
    assert high
    assert [rising for _, rising in found] == [False, True, False, True]
    expected = [FALL1, RISE1, FALL2, RISE2]
    assert [when for when, _ in found] == pytest.approx([when + EDGE / 2 for when in expected], abs=1e-10)


def test_edges_on_a_ramp_start_low():
    time, vectors = ramp_record(level=1.0)
    high, found = edges(time, vectors["v(en)"], vectors["v(supply)"])
    assert not high
    assert len(found) == 1 and found[0][1]
    assert found[0][0] == pytest.approx(100e-6 / VDD + EDGE / 2, abs=1e-9)


def test_average_weighs_by_time():
    # uneven steps: 1 for the first 3 us, 4 for the last 1 us
    time = np.array([0, 1e-6, 3e-6, 3.0001e-6, 4e-6])
    values = np.array([1, 1, 1, 4, 4])
    assert average(time, values, 0, 4e-6) == pytest.approx((3 + 4) / 4, rel=1e-3)


def test_off_figures_give_the_leakage_and_the_held_output():
    time, vectors = steady_record(off_v=3e-3, off_ua=0.4)
    supply_ua, vref_mv = off_figures(time, vectors["v(vref)"], vectors["i(vsupply)"], FALL1, RISE1)
    # the spike at the fall would double an average over the whole off period
    assert supply_ua == pytest.approx(0.4, abs=1e-4)
    assert vref_mv == pytest.approx(3.0, abs=1e-3)


def test_output_below_vss_while_off_counts_by_its_size():
    time, vectors = steady_record(off_v=-2e-3)
    assert off_figures(time, vectors["v(vref)"], vectors["i(vsupply)"], FALL1, RISE1)[1] == pytest.approx(2.0, abs=1e-3)


def test_current_drawn_back_into_the_source_is_negative():
    time, vectors = steady_record(off_ua=-0.3)
    assert off_figures(time, vectors["v(vref)"], vectors["i(vsupply)"], FALL1, RISE1)[0] == pytest.approx(-0.3, abs=1e-4)


def test_wake_counts_from_the_rise():
    time, vectors = steady_record(off=(3e-6, 2e-6, None))
    wake, over = wake_figures(time, vectors["v(vref)"], RISE1 + EDGE / 2, FALL2 - 1e-6)
    assert wake == pytest.approx(3 - 0.01 + 2 * LN100, abs=0.01)
    assert over == pytest.approx(0.0, abs=1e-9)


def test_short_off_period_fails():
    time, vectors = steady_record()
    with pytest.raises(MeasurementError, match="too short"):
        off_figures(time, vectors["v(vref)"], vectors["i(vsupply)"], FALL2, RISE2)


# known answers through the command line

def test_known_answers(tmp_path):
    result = run_power_down(folder_of(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["off_ua"] == pytest.approx(0.4, abs=1e-4)
    assert found["off_vref_mv"] == pytest.approx(3.0, abs=1e-3)
    # each wake from EN's mid-edge; the ramp's from the supply passing 1.62 V
    assert found["wake_off_us"] == pytest.approx(3 - 0.01 + 2 * LN100, abs=0.01)
    assert found["wake_pulse_us"] == pytest.approx(1 - 0.01 + 2 * LN100, abs=0.01)
    assert found["wake_ramp_us"] == pytest.approx(4 + 1.5 * LN100, abs=0.01)
    assert found["wake_us"] == found["wake_off_us"]
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_headline_figures_come_first(tmp_path):
    names = [line.split(" = ")[0] for line in run_power_down(folder_of(tmp_path)).stdout.splitlines()]
    assert names[:4] == ["off_ua", "off_vref_mv", "wake_us", "overshoot_pct"]
    assert len(names) == 4 + 2 * 3


def test_ramp_wake_before_the_supply_is_up_counts_from_1v62(tmp_path):
    # EN rises at 1.7 V, after the supply passed 1.62 V: the wake then counts from EN
    found = figures(run_power_down(folder_of(tmp_path, ramp=ramp_record(level=1.7, delay=2e-6))).stdout)
    assert found["wake_ramp_us"] == pytest.approx(2 - 0.01 + 1.5 * LN100, abs=0.01)


# worst cases in both orders

@pytest.mark.parametrize("slow", ["off", "pulse", "ramp"])
def test_worst_wake_is_the_slowest_case(tmp_path, slow):
    steady = steady_record(off=(3e-6, 4e-6, None)) if slow == "off" else (
        steady_record(pulse=(1e-6, 5e-6, None)) if slow == "pulse" else steady_record())
    ramp = ramp_record(tau=5e-6) if slow == "ramp" else ramp_record()
    found = figures(run_power_down(folder_of(tmp_path, steady, ramp)).stdout)
    expected = {"off": 3 - 0.01 + 4 * LN100, "pulse": 1 - 0.01 + 5 * LN100, "ramp": 4 + 5 * LN100}[slow]
    assert found["wake_us"] == pytest.approx(expected, abs=0.01)
    assert found[f"wake_{slow}_us"] == found["wake_us"]


@pytest.mark.parametrize("first, second", [(2e-6, 1e-6), (1e-6, 2e-6)], ids=["larger_first", "larger_second"])
def test_worst_overshoot_in_either_order(tmp_path, first, second):
    steady = steady_record(off=(3e-6, first, 4e-6), pulse=(1e-6, second, 4e-6))
    found = figures(run_power_down(folder_of(tmp_path, steady)).stdout)
    assert found["overshoot_pct"] == pytest.approx(100 * (ring_peak(2e-6, 4e-6) - 1), abs=0.01)
    assert found["overshoot_off_pct"] == pytest.approx(100 * (ring_peak(first, 4e-6) - 1), abs=0.01)
    assert found["overshoot_pulse_pct"] == pytest.approx(100 * (ring_peak(second, 4e-6) - 1), abs=0.01)


def test_ramp_overshoot_counts(tmp_path):
    found = figures(run_power_down(folder_of(tmp_path, ramp=ramp_record(period=4e-6, tau=2e-6))).stdout)
    assert found["overshoot_pct"] == pytest.approx(100 * (ring_peak(2e-6, 4e-6) - 1), abs=0.01)


# inputs that cannot be measured

def test_missing_record_fails(tmp_path):
    folder = folder_of(tmp_path)
    (folder / "power_down_ramp.data").unlink()
    result = run_power_down(folder)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_record_fails(tmp_path):
    folder = folder_of(tmp_path)
    (folder / "power_down_steady.data").write_text(
        " time v(vref) v(en) v(supply) i(vsupply)\n 0 0 0 0 0\n 1e-6 x 1 1 0\n")
    result = run_power_down(folder)
    assert result.returncode != 0
    assert "is not a number" in result.stderr


def test_missing_current_fails(tmp_path):
    time, vectors = steady_record()
    del vectors["i(vsupply)"]
    with pytest.raises(MeasurementError, match="i\\(vsupply\\)"):
        measure(folder_of(tmp_path, steady=(time, vectors)))


def test_steady_record_without_the_pulse_fails(tmp_path):
    time, vectors = steady_record()
    vectors["v(en)"] = vectors["v(supply)"] * gate(time, [(FALL1, RISE1)])
    with pytest.raises(MeasurementError, match="fall, rise, fall and rise"):
        measure(folder_of(tmp_path, steady=(time, vectors)))


def test_ramp_record_with_en_tied_high_fails(tmp_path):
    time, vectors = ramp_record()
    vectors["v(en)"] = vectors["v(supply)"].copy()
    with pytest.raises(MeasurementError, match="start low and rise once"):
        measure(folder_of(tmp_path, ramp=(time, vectors)))


def test_output_that_never_wakes_fails(tmp_path):
    time, vectors = steady_record()
    vectors["v(vref)"][time > RISE2] = 0.02
    result = run_power_down(folder_of(tmp_path, steady=(time, vectors)))
    assert result.returncode != 0
    assert "power_down_steady.data" in result.stderr
    assert "never enters its band" in result.stderr
