import subprocess
import sys

import pytest

from tools import cpu_watch

STAT = ("4242 (ng spice) S 1 4242 4242 0 -1 4194304 900 0 0 0 "
        "1500 250 0 0 20 0 1 0 987654 1000000 500 18446744073709551615")


def test_ticks_are_user_plus_system_and_the_start_time():
    # a command name with a space must not shift the fields
    assert cpu_watch.cpu_ticks(STAT) == (987654, 1750)


def test_labels_of_run_folders():
    project = "/tmp/ci/main"
    assert cpu_watch.label("/tmp/ci/main/build/signoff/pegsar/spec/levels16/ss_cold/group2", project) == \
        ("levels16", "ss_cold")
    assert cpu_watch.label("/var/tmp/signoff-x1/main/build/signoff/pegsar/spec/convert/tt", project) == \
        ("fault copy convert", "tt")
    assert cpu_watch.label("/tmp/ci/main/build/signoff/pegsar.sim.convert/spec/convert/tt", project) is None
    assert cpu_watch.label("/tmp/elsewhere", project) is None


def test_table_adds_runs_of_a_bench_and_keeps_benches_apart():
    ticks = cpu_watch.TICKS * 60
    seen = {(1, 0): (("convert", "tt"), 3 * ticks), (2, 0): (("levels16", "tt"), ticks),
            (3, 0): (("levels16", "ff_hot"), 2 * ticks)}
    lines = cpu_watch.table(seen)
    assert any(line.startswith("convert ") and "3.0 CPU minutes" in line for line in lines)
    assert any(line.startswith("levels16 ") and "2 ngspice runs" in line and "3.0 CPU minutes" in line
               for line in lines)
    assert "  levels16 ff_hot: 2.0 CPU minutes" in lines
    assert lines[-1] == "all ngspice runs: 6.0 CPU minutes"


def test_nothing_seen_fails(tmp_path):
    stop = tmp_path / "stop"
    stop.write_text("")
    done = subprocess.run([sys.executable, cpu_watch.__file__, str(tmp_path), str(stop)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no ngspice run" in done.stderr


def test_wrong_arguments_fail():
    with pytest.raises(SystemExit):
        cpu_watch.main(["cpu_watch.py"])


def test_times_output_adds_all_four_fields():
    from tools import cpu_total
    assert cpu_total.minutes("0m1.500s 0m0.500s\n61m30.000s 2m0.000s\n") == pytest.approx(2 / 60 + 63.5 + 0.0)
    assert cpu_total.minutes("0m0.000s 0m0.000s\n1m0.000s 0m30.000s\n") == pytest.approx(1.5)


def test_garbled_times_output_fails():
    from tools import cpu_total
    with pytest.raises(ValueError):
        cpu_total.minutes("0m1.5s\n")
    with pytest.raises(ValueError):
        cpu_total.minutes("0m1.500s 0m0.500s\nabc 0m0.1s\n")
