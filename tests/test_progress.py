"""Progress lines of long steps"""

import pytest

from afring.spice import runner


def lines(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line]


def test_a_line_every_so_many_and_at_the_last(capsys):
    counter = runner.Progress("delay runs", 45, every=20)
    for _ in range(45):
        counter.done()
    found = lines(capsys)
    print(found)
    assert found == ["delay runs: 20 of 45 runs done", "delay runs: 40 of 45 runs done", "delay runs: 45 of 45 runs done"]


def test_one_short_of_a_group_prints_nothing(capsys):
    counter = runner.Progress("delay runs", 45, every=20)
    for _ in range(19):
        counter.done()
    assert lines(capsys) == []
    counter.done()
    assert lines(capsys) == ["delay runs: 20 of 45 runs done"]


def test_points_unit(capsys):
    counter = runner.Progress("sg13g2_dfrbp_1 constraint searches", 2, every=1, unit="points")
    counter.done()
    counter.done()
    assert lines(capsys) == ["sg13g2_dfrbp_1 constraint searches: 1 of 2 points done",
                             "sg13g2_dfrbp_1 constraint searches: 2 of 2 points done"]


def test_run_all_counts_its_runs(monkeypatch, capsys):
    monkeypatch.setattr(runner, "run", lambda kit, folder, deck, raws: folder)
    jobs = [(f"run{index}", "deck", []) for index in range(25)]
    done = runner.run_all(None, jobs, 2, "band runs")
    assert done == [job[0] for job in jobs]
    assert lines(capsys) == ["band runs: 20 of 25 runs done", "band runs: 25 of 25 runs done"]

    # without a label a group says nothing
    runner.run_all(None, jobs, 2)
    assert lines(capsys) == []


def test_lines_are_copied_to_the_followed_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / "progress.log"
    monkeypatch.setenv("AFRING_PROGRESS", str(path))
    runner.progress("ring and transfer runs: 4 of 30 runs done")
    runner.progress("ring and transfer runs: 8 of 30 runs done")
    assert path.read_text() == "ring and transfer runs: 4 of 30 runs done\nring and transfer runs: 8 of 30 runs done\n"
    assert len(lines(capsys)) == 2


def test_a_followed_file_that_cannot_be_written_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("AFRING_PROGRESS", str(tmp_path / "absent" / "progress.log"))
    with pytest.raises(OSError):
        runner.progress("delay runs: 20 of 45 runs done")
