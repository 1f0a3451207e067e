# ============================================================================
# test_spice.py  Retried analyses in ngspice control lines
# ============================================================================

import pytest

from zatrim import spice

CIRCUIT = """* retry probe
vs a 0 {source}
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.control
setplot const
let probe_ok = 0
{lines}
echo "flag $&probe_ok"
.endc
.end
"""


def deck(probe):
    return CIRCUIT.format(source="dc 5", lines=spice.retried("op", spice.reached(probe), "probe_ok"))


def test_a_reached_point_runs_once(tmp_path):
    text = spice.run(deck("v(b)"), tmp_path, "retry")
    assert "flag 1" in text
    assert text.count("Doing analysis") == 1


def test_an_empty_probe_runs_every_retry_and_fails(tmp_path):
    # v(absent) stays empty, as the vectors of a failed operating point do
    with pytest.raises(spice.SpiceError, match="RHS"):
        spice.run(deck("v(absent)"), tmp_path, "retry")
    text = (tmp_path / "retry.out").read_text()
    assert text.count("Doing analysis") == 1 + len(spice.RETRIES)


def test_a_second_analysis_is_retried_after_a_reached_one(tmp_path):
    lines = (spice.retried("op", spice.reached("v(b)"), "probe_ok") + "\n"
             + spice.retried("op", spice.reached("v(absent)"), "probe_ok"))
    with pytest.raises(spice.SpiceError, match="RHS"):
        spice.run(CIRCUIT.format(source="dc 5", lines=lines), tmp_path, "retry")
    text = (tmp_path / "retry.out").read_text()
    assert text.count("Doing analysis") == 2 + len(spice.RETRIES)


def test_defaults_are_set_back():
    lines = spice.retried("op", spice.reached("v(b)"), "probe_ok").splitlines()
    for line in spice.DEFAULTS:
        assert lines.count(f"  {line}") == 1
    assert sum(line.strip() == "end" for line in lines) == len(spice.RETRIES)
    for options in spice.RETRIES:
        assert options in "\n".join(lines)


MARKED = """spiceretry begin ok
Error: Transient op failed, timestep too small
Error: RHS "1 + 0 * mean(v(b))" invalid
spiceretry end ok {flag}
"""


@pytest.mark.parametrize("flag, expected", [("1", 0), ("1.000000e+00", 0), ("0", 2), ("garbled", 2)])
def test_errors_of_a_retried_analysis(flag, expected):
    assert len(spice.unretried_errors(MARKED.format(flag=flag))) == expected


def test_errors_outside_a_retry_count():
    text = "Error: no such vector\n" + MARKED.format(flag="1") + "Error: singular matrix\n"
    assert spice.unretried_errors(text) == ["Error: no such vector", "Error: singular matrix"]


def test_an_unclosed_retry_counts():
    text = MARKED.format(flag="1").rsplit("spiceretry end", 1)[0]
    assert spice.unretried_errors(text) == ["retried analysis ok not closed, output cut off"]


@pytest.mark.parametrize("stop, flag", [("20e-9", "1"), ("30e-9", "0")])
def test_a_transient_counts_once_it_reaches_its_stop(tmp_path, stop, flag):
    # a run to 20 ns checked against 30 ns stands for one that stopped early
    lines = spice.retried("tran 0.1n 20n", spice.finished(stop), "probe_ok")
    text = CIRCUIT.format(source="pulse(0 1 1n 1n 1n 5n 10n)", lines=lines)
    if flag == "1":
        output = spice.run(text, tmp_path, "transient")
    else:
        with pytest.raises(spice.SpiceError, match="failed every try"):
            spice.run(text, tmp_path, "transient")
        output = (tmp_path / "transient.out").read_text()
    assert f"flag {flag}" in output


def test_one_thread_per_run(tmp_path):
    # ngspice takes its OpenMP thread count from num_threads, not from
    # OMP_NUM_THREADS, so the run's own .spiceinit must set it
    deck = ("* threads\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\n"
            "echo \"threads $num_threads\"\n.endc\n.end\n")
    output = spice.run(deck, tmp_path, "threads")
    assert "threads 1" in output.splitlines()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
