import sys

from scripts import follow


def test_prints_progress_and_not_figures(tmp_path):
    run = tmp_path / "chain" / "typ"
    run.mkdir(parents=True)
    log = run / "run.log"
    follower = follow.Follower(tmp_path, "^LO ", 0)

    log.write_text("Initial Transient Solution\nLO 2.9e9 Hz: transient started\nLO 2.9e9 Hz: tr")
    assert follower.poll() == [(str(log), None), (str(log), "LO 2.9e9 Hz: transient started")]

    with log.open("a") as stream:
        stream.write("ansient done\nLO = 2.9e9\nvce_max_v = 1.32\n")
    assert follower.poll() == [(str(log), "LO 2.9e9 Hz: transient done")]


def test_skips_logs_from_before_the_start(tmp_path):
    (tmp_path / "run.log").write_text("LO 2.9e9 Hz: done\n")
    assert follow.Follower(tmp_path, ".", 4e9).poll() == []


def test_missing_folder(tmp_path):
    assert follow.Follower(tmp_path / "absent", ".", 0).poll() == []


def test_returns_the_command_status(tmp_path):
    command = [sys.executable, "-c", "import sys; sys.exit(3)"]
    assert follow.main([str(tmp_path / "absent"), "--every", "0.1", "--", *command]) == 3
