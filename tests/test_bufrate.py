# ============================================================================
# test_bufrate.py  zt_buf_1 toggle rate search, bandwidth and a single pole
# ============================================================================

import math
import pathlib
import subprocess

import numpy as np
import pytest

from zatrim import bufrate, spice
from zatrim.bufrate import BufRateError

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "bufrate"
BENCH  = ROOT / "benches" / "buf_rate.sp"
SEARCH = (1e9, 1e10, 1.1, 34, 6, 0.7)
LADDER = [1e10 * 1.1 ** rung for rung in range(34)]


def pole(frequency, bandwidth=80e9, gain=2.0):
    return gain / np.sqrt(1 + (frequency / bandwidth) ** 2)


def output(runs, search=SEARCH, frequency=None, gain=None, end=True):
    """A buf_rate log from (phase, rate, swing) runs, reference first."""
    frequency = np.logspace(8, 12, 161) if frequency is None else np.asarray(frequency)
    gain = pole(frequency) if gain is None else np.asarray(gain)
    lines = ["bufrate search " + " ".join(f"{value:g}" for value in search)]
    lines += [f"bufrate run {index} {phase} {rate:.6g} {swing:.9g} 8.33333E-12"
              for index, (phase, rate, swing) in enumerate(runs)]
    lines += [f"bufrate rows {len(frequency)}",
              "Index   frequency       br_gain         ",
              "-" * 60]
    lines += [f"{index}\t{value:.9e}\t{level:.9e}\t"
              for index, (value, level) in enumerate(zip(frequency, gain))]
    if end:
        lines.append("bufrate end")
    return "\n".join(lines) + "\n"


def ladder(swings, reference=0.3):
    return [("reference", 1e9, reference)] + [("ladder", rate, swing)
                                             for rate, swing in zip(LADDER, swings)]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction, expected", [(0.699, 10e9), (0.701, 11e9)])
def test_just_past_the_fraction(fraction, expected):
    runs = ladder([0.31, fraction * 0.3, 0.1])
    result = bufrate.report(output(runs))
    assert result.max_rate_ghz == pytest.approx(expected / 1e9)
    assert result.failed_ghz == pytest.approx(11.0 if fraction < 0.7 else 12.1)
    assert not result.capped


PASSES = [("ladder", 1.0e10, 0.30), ("ladder", 1.1e10, 0.29), ("ladder", 1.21e10, 0.25),
          ("ladder", 1.331e10, 0.20), ("bisect", 1.269e10, 0.22), ("bisect", 1.24e10, 0.215),
          ("bisect", 1.255e10, 0.205)]


@pytest.mark.parametrize("order", [PASSES, PASSES[:4] + PASSES[4:][::-1],
                                   PASSES[::-1]])
def test_greatest_pass_below_least_fail_in_any_order(order):
    result = bufrate.report(output([("reference", 1e9, 0.3)] + order))
    assert result.max_rate_ghz == pytest.approx(12.4)
    assert result.failed_ghz == pytest.approx(12.55)
    assert result.max_rate_swing_mv == pytest.approx(215.0)
    assert result.low_rate_swing_mv == pytest.approx(300.0)


def test_pass_above_a_failure_is_not_counted():
    runs = ladder([0.3, 0.2, 0.3, 0.3])
    assert bufrate.report(output(runs)).max_rate_ghz == pytest.approx(10.0)


def test_lowest_rate_fails():
    with pytest.raises(BufRateError, match="already fails"):
        bufrate.report(output(ladder([0.2])))


def test_no_failure_in_the_range():
    result = bufrate.report(output(ladder([0.3] * 34)))
    assert result.capped and result.failed_ghz is None
    assert result.max_rate_ghz == pytest.approx(10 * 1.1 ** 33, rel=1e-5)


def test_ladder_stopped_short_without_a_failure():
    with pytest.raises(BufRateError, match="ladder stopped"):
        bufrate.report(output(ladder([0.3] * 20)))


# ----------------------------------------------------------------------------
# Bandwidth and cross-check
# ----------------------------------------------------------------------------

def test_single_pole_bandwidth():
    result = bufrate.report(output(ladder([0.3, 0.1])))
    assert result.bandwidth_ghz == pytest.approx(80.0, rel=2e-3)
    assert result.gain == pytest.approx(2.0, rel=1e-6)


def test_peaking_before_the_corner():
    frequency = [1e9, 2e9, 4e9, 8e9, 16e9, 32e9, 64e9]
    gain = [2.0, 2.2, 2.5, 2.0, 1.5, 1.3, 1.0]
    band, _, peaking = bufrate.bandwidth({"frequency": np.array(frequency),
                                          "br_gain": np.array(gain)})
    target = 20 * math.log10(2.0 / math.sqrt(2))
    before, after = 20 * math.log10(1.5), 20 * math.log10(1.3)
    expected = 16e9 * 2 ** ((target - before) / (after - before))
    assert band == pytest.approx(expected)
    assert peaking == pytest.approx(20 * math.log10(1.25))


def test_no_corner_in_range():
    flat = np.full(161, 2.0)
    with pytest.raises(BufRateError, match="stays above -3 dB"):
        bufrate.report(output(ladder([0.3, 0.1]), gain=flat))


@pytest.mark.parametrize("factor, capped, expected", [
    (1.49, False, True),
    (1.51, False, False),
    (1.51, True, True),
    (1 / 1.49, False, True),
    (1 / 1.51, False, False),
    (1 / 1.51, True, False),
])
def test_agreement_just_past_the_factor(factor, capped, expected):
    assert bufrate.agrees(bufrate.SINGLE_POLE * factor, capped) == expected


def test_disagreement_is_reported():
    result = bufrate.report(output(ladder([0.3, 0.1]), gain=pole(np.logspace(8, 12, 161),
                                                                  bandwidth=30e9)))
    assert result.rate_ratio == pytest.approx(10 / 30, rel=2e-3)
    assert not result.agrees


# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

GOOD = output(ladder([0.3, 0.1]))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("Note: nothing\n", "no bufrate rows"),
    (output(ladder([0.3, 0.1]), end=False), "truncated"),
    (GOOD.replace("bufrate search", "bufrate searched"), "unreadable"),
    (GOOD.replace("bufrate search 1e+09 1e+10 1.1 34 6 0.7\n", ""), "no search"),
    (output(ladder([0.3, 0.1]), search=(1e9, 1e10, 1.1, 34, 6, 0.5)), "defined at 0.7"),
    (GOOD.replace("bufrate run 2 ", "bufrate run 3 "), "out of order"),
    (GOOD.replace("bufrate run 0 reference", "bufrate run 0 ladder"), "no reference"),
    (GOOD.replace(" 0.3 8.33333E-12", " 8.33333E-12", 1), "unreadable"),
    (GOOD.replace(" 0.1 8.33333E-12", " x 8.33333E-12"), "not a number"),
    (GOOD.replace("bufrate rows 161", "bufrate rows 162"), "row 161 of 162"),
    (GOOD.replace("br_gain", "br_phase"), "columns"),
    (GOOD.replace("\n5\t1.", "\n5\t0.", 1), "does not rise"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(BufRateError, match=message):
        bufrate.report(text)


def test_post_script(tmp_path):
    script = ROOT / "benches" / "buf_rate_post.py"

    def post(text=None):
        if text is not None:
            (tmp_path / "run.log").write_text(text)
        return subprocess.run(["python3", str(script), str(tmp_path)],
                              capture_output=True, text=True)

    missing = post()
    assert missing.returncode == 1 and "no run log" in missing.stderr
    garbled = post(output(ladder([0.3, 0.1]), end=False))
    assert garbled.returncode == 1 and "truncated" in garbled.stderr
    lowest = post(output(ladder([0.2])))
    assert lowest.returncode == 1 and "already fails" in lowest.stderr
    capped = post(output(ladder([0.3] * 34)))
    assert capped.returncode == 0 and "no rate up to" in capped.stdout
    assert "max_rate_ghz = 232.252" in capped.stdout


# ----------------------------------------------------------------------------
# Real run
# ----------------------------------------------------------------------------

def test_extracted_run_at_tt():
    result = bufrate.report((CASES / "extracted_tt.out").read_text())
    assert result.max_rate_ghz == pytest.approx(109.483)
    assert result.failed_ghz == pytest.approx(109.646)
    assert result.low_rate_swing_mv == pytest.approx(347.062)
    assert result.bandwidth_ghz == pytest.approx(76.773, abs=1e-3)
    assert result.max_rate_ghz < result.failed_ghz < result.max_rate_ghz * 1.002
    assert result.max_rate_swing_mv >= 0.7 * result.low_rate_swing_mv
    assert 50 < result.bandwidth_ghz < 150
    assert result.rate_ratio == pytest.approx(result.max_rate_ghz / result.bandwidth_ghz)


# ----------------------------------------------------------------------------
# Single pole
# ----------------------------------------------------------------------------

TAU = 125 * 31.831e-15


def pole_swing(rate, tau, ramp):
    """Settled peak-to-peak response of a single pole to the bench's drive, of 2."""
    period = 1 / rate
    time = np.linspace(0.0, period, 4001)
    drive = np.interp(time, [0, ramp, period / 2, period / 2 + ramp, period],
                      [-1, 1, 1, -1, -1])
    step = time[1] - time[0]
    decay = math.exp(-step / tau)
    slope = np.diff(drive) / step

    def one_period(start):
        values = [start]
        for index, change in enumerate(slope):
            values.append(drive[index + 1] - change * tau
                          + (values[-1] - drive[index] + change * tau) * decay)
        return np.array(values)

    # the settled start follows from one period run from zero
    settled = one_period(0.0)[-1] / (1 - math.exp(-period / tau))
    values = one_period(settled)
    return values.max() - values.min()


def bench_ramp(rate):
    return min(5e-12 / 0.6, 1 / rate / 4)


def threshold_rate(tau, ramp_rule):
    reference = pole_swing(1e9, tau, ramp_rule(1e9))
    low, high = 1e9, 1e12
    for _ in range(40):
        middle = math.sqrt(low * high)
        if pole_swing(middle, tau, ramp_rule(middle)) >= bufrate.FRACTION * reference:
            low = middle
        else:
            high = middle
    return low


def test_single_pole_relation():
    band = 1 / (2 * math.pi * TAU)
    square = threshold_rate(TAU, lambda rate: 1e-18)
    assert square / band == pytest.approx(math.pi / (2 * math.atanh(0.7)), rel=2e-3)
    ramped = threshold_rate(TAU, bench_ramp)
    assert ramped > 30e9
    assert ramped / band == pytest.approx(bufrate.SINGLE_POLE, rel=2e-3)


def test_single_pole_bench(tmp_path):
    corner = spice.corners()["tt"]
    deck = (f"* single pole\n{spice.header(corner)}\n"
            f".include {CASES / 'single_pole.spice'}\n{BENCH.read_text()}")
    result = bufrate.report(spice.run(deck, tmp_path, "run"))

    band = 1 / (2 * math.pi * TAU)
    assert result.bandwidth_ghz == pytest.approx(band / 1e9, rel=2e-3)
    assert result.gain == pytest.approx(1.0, rel=1e-3)
    assert result.low_rate_swing_mv == pytest.approx(300.0, rel=2e-3)

    expected = threshold_rate(TAU, bench_ramp)
    assert result.max_rate_ghz == pytest.approx(expected / 1e9, rel=3e-3)
    assert result.max_rate_ghz <= result.failed_ghz
    assert result.rate_ratio == pytest.approx(bufrate.SINGLE_POLE, rel=5e-3)
