import pytest

import trim_settling


def write_run(folder, samples):
    for sample, (raw, code, trimmed) in samples.items():
        run = folder / "spec" / "trim" / f"slow_cold_flo_900000000.0_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"raw_mv = {raw}\ntrimmed_mv = {trimmed}\nrange_mv = 50\ncode = {code}\n")


def test_largest_move_is_found_in_either_run(tmp_path):
    write_run(tmp_path / "bench", {1: (2.0, 62, 0.1), 2: (-1.0, 65, -0.2)})
    write_run(tmp_path / "late", {1: (2.05, 62, 0.12), 2: (-1.3, 66, 0.1)})
    rows, worst = trim_settling.compare(trim_settling.read_run(tmp_path / "bench"), trim_settling.read_run(tmp_path / "late"))
    assert worst == pytest.approx(0.3)
    assert [row[3] for row in rows] == pytest.approx([0.05, 0.3])
    rows, worst = trim_settling.compare(trim_settling.read_run(tmp_path / "late"), trim_settling.read_run(tmp_path / "bench"))
    assert worst == pytest.approx(0.3)


def test_runs_of_other_samples_fail(tmp_path):
    write_run(tmp_path / "bench", {1: (2.0, 62, 0.1)})
    write_run(tmp_path / "late", {2: (2.0, 62, 0.1)})
    with pytest.raises(ValueError):
        trim_settling.compare(trim_settling.read_run(tmp_path / "bench"), trim_settling.read_run(tmp_path / "late"))


def test_a_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "trim" / "typ_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("raw_mv = 1.0\ncode = 64\n")
    with pytest.raises(ValueError):
        trim_settling.read_run(tmp_path)


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(ValueError):
        trim_settling.read_run(tmp_path)
