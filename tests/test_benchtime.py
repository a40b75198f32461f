import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "tools"))
import benchtime  # noqa: E402

BUSY = "import time\nend = time.process_time() + {0}\nwhile time.process_time() < end: pass\n"


def rows(text):
    table = {}
    for line in text.splitlines()[1:]:
        *name, wall, cpu = line.split()
        table[" ".join(name)] = (float(wall), float(cpu))
    return table


def test_busy_and_idle_benches(tmp_path, capsys):
    busy = tmp_path / "build/signoff/demo/spec/busy/tt"
    idle = tmp_path / "build/signoff/demo/spec/idle/tt"
    busy.mkdir(parents=True)
    idle.mkdir(parents=True)
    script = (f"cd {busy} && {sys.executable} -c '{BUSY.format(1.5)}' & "
              f"cd {idle} && sleep 1.5 & wait")
    assert benchtime.main(["--interval", "0.1", "--project", str(tmp_path), "--", "sh", "-c", script]) == 0
    table = rows(capsys.readouterr().out)
    assert 1.1 < table["demo:busy"][1] < 1.7
    assert table["demo:idle"][1] < 0.3
    assert 1.2 < table["demo:idle"][0] < 1.8
    assert 1.4 < table["whole command"][1] < 2.0


def test_signoff_dir_books_a_command_bench(tmp_path, capsys):
    folder = tmp_path / "build/signoff/demo/spec/lifetime/tt"
    folder.mkdir(parents=True)
    script = f"SIGNOFF_DIR={folder} {sys.executable} -c '{BUSY.format(0.8)}'"
    benchtime.main(["--interval", "0.1", "--project", str(tmp_path), "--", "sh", "-c", script])
    assert 0.5 < rows(capsys.readouterr().out)["demo:lifetime"][1] < 1.0


def test_run_folders_of_other_projects_count_as_other(tmp_path, capsys):
    folder = tmp_path / "elsewhere/build/signoff/demo/spec/busy/tt"
    folder.mkdir(parents=True)
    script = f"cd {folder} && {sys.executable} -c '{BUSY.format(0.5)}'"
    benchtime.main(["--interval", "0.1", "--project", str(tmp_path / "here"), "--", "sh", "-c", script])
    table = rows(capsys.readouterr().out)
    assert "demo:busy" not in table and table["other"][1] > 0.3


def test_exit_code_is_passed_on():
    assert benchtime.main(["--", "sh", "-c", "exit 3"]) == 3


def test_missing_command_fails():
    with pytest.raises(FileNotFoundError):
        benchtime.main(["--", "no-such-command-here"])
    with pytest.raises(SystemExit):
        benchtime.main([])


def test_missing_process_table_fails(tmp_path):
    with pytest.raises(benchtime.ProcError):
        benchtime.main(["--proc", str(tmp_path), "--", "true"])
