from tick import main_run


def test_known_corner_passes_the_check(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    (tmp_path / main_run.KIT_LIB).write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(main_run.shutil, "which", lambda tool: f"/bin/{tool}")
    assert main_run.check_setup("tt") == []
    assert main_run.check_setup("ss_cold") == []


def test_wrong_corner_kit_and_tool_are_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(main_run.shutil, "which", lambda tool: None if tool == "ngspice" else f"/bin/{tool}")
    problems = main_run.check_setup("nokit")
    assert any("ngspice" in problem for problem in problems)
    assert any("'nokit'" in problem for problem in problems)
    assert any("PDK_ROOT" in problem for problem in problems)
    monkeypatch.delenv("PDK_ROOT")
    assert any("PDK_ROOT is not set" in problem for problem in main_run.check_setup("tt"))


def test_failed_check_removes_nothing(monkeypatch, tmp_path, capsys):
    kept = main_run.ROOT / "build/main/tt/bits.txt"
    before = kept.read_text() if kept.is_file() else None
    assert main_run.main(["nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert (kept.read_text() if kept.is_file() else None) == before


def test_records_are_counted(tmp_path):
    path = tmp_path / "records.txt"
    assert main_run.count_records(path) == 0
    path.write_text("127 0 37 1 0\n128 1 36 1 0\n\n")
    assert main_run.count_records(path) == 2
