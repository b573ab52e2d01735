import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "benches")]

import datasheet_tables  # noqa: E402


def sample(run, number, vc, error, iout):
    folder = run / "spec" / "cell_samples" / f"tt_027C_1v80_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"vc_code = {vc}\nerr_ua = {error}\n")
    (folder / f"corner_vc{vc}.log").write_text(f"iout = {iout}\n")


def test_samples_in_number_order_with_the_error_at_the_top(tmp_path):
    sample(tmp_path, 10, 14, 0.25, 3.2e-6)
    sample(tmp_path, 2, 31, 0.5, 3.1e-6)
    lines = datasheet_tables.samples(tmp_path)
    rows = [line.split("- ", 1)[1] for line in lines[7:]]
    assert rows == ["2", "31", "0.500", f"{(3.1e-6 - 10 ** -5.5) * 1e6:+.3f}", "10", "14", "0.250",
                    f"{(3.2e-6 - 10 ** -5.5) * 1e6:+.3f}"]
    assert rows[3] == "-0.062" and rows[7] == "+0.038"


def test_samples_fail_without_a_run(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_tables.samples(tmp_path)
    sample(tmp_path, 1, 14, 0.25, 3.2e-6)
    (tmp_path / "spec" / "cell_samples" / "tt_027C_1v80_sample_1" / "corner_vc14.log").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet_tables.samples(tmp_path)


def test_a_sample_that_did_not_finish_is_listed_as_not_read(tmp_path):
    sample(tmp_path, 1, 14, 0.25, 3.2e-6)
    folder = tmp_path / "spec" / "cell_samples" / "tt_027C_1v80_sample_2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("* vc search corner\n")
    rows = [line.split("- ", 1)[1] for line in datasheet_tables.samples(tmp_path)[7:]]
    assert rows[4:] == ["2", "not read", "the run did not finish", "not read"]


def model_log(run, text, corner="ss_000C_1v71"):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_model_trim_codes(tmp_path):
    model_log(tmp_path, "trim_vc_code = 12\ntrim_fine_code = 11\n")
    assert datasheet_tables.model_trim(tmp_path, "ss_000C_1v71") == "12, 11"


def test_model_trim_that_stopped_gives_its_reason(tmp_path):
    model_log(tmp_path, "* production trim on the model stopped: cutoff at code 10 is not monotonic\nfc_err_pct = 0.5\n")
    assert datasheet_tables.model_trim(tmp_path, "ss_000C_1v71") == "stopped: cutoff at code 10 is not monotonic"


def test_model_trim_with_neither_fails(tmp_path):
    model_log(tmp_path, "fc_err_pct = 0.5\n")
    with pytest.raises(SystemExit):
        datasheet_tables.model_trim(tmp_path, "ss_000C_1v71")
