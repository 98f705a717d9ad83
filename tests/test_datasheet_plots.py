import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_csv_columns(tmp_path):
    path = write(tmp_path / "tuning.csv", "code,f_low_hz,f_high_hz\n0,2.1e9,2.0e9\n255,1.3e9,1.2e9\n")
    names, columns = datasheet_plots.read_csv(path)
    assert names == ["code", "f_low_hz", "f_high_hz"]
    assert columns["f_high_hz"] == [2.0e9, 1.2e9]


@pytest.mark.parametrize("text", ["code,f\n0,abc\n", "code,f\n0\n", "code,f\n"])
def test_garbled_csv_fails(tmp_path, text):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_csv(write(tmp_path / "bad.csv", text))


def test_missing_csv_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_csv(tmp_path / "none.csv")


def test_samples_in_numeric_order(tmp_path):
    for sample, value in ((10, 2.5), (2, -1.0), (1, 0.5)):
        write(tmp_path / "mismatch" / f"tt_sample_{sample}" / "command.log", f"# f 1.65 GHz\niq_error_deg = {value}\n")
    assert datasheet_plots.mismatch_samples(tmp_path) == [0.5, -1.0, 2.5]


def test_sample_without_figure_fails(tmp_path):
    write(tmp_path / "mismatch" / "tt_sample_1" / "command.log", "macro: ngspice exit 1\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.mismatch_samples(tmp_path)


def test_slowest_lock_corner_either_order(tmp_path):
    for order in ((100, 900), (900, 100)):
        cycles = dict(zip(datasheet_plots.CORNERS, (500, 700) + order))
        for corner, count in cycles.items():
            write(tmp_path / "fll_model" / corner / "command.log", f"# table\nfll_cycles = {count}\n")
        corner, count = datasheet_plots.slowest_lock_corner(tmp_path)
        assert count == 900
        assert cycles[corner] == 900


def test_lock_corner_without_figure_fails(tmp_path):
    for corner in datasheet_plots.CORNERS:
        write(tmp_path / "fll_model" / corner / "command.log", "fll_cycles = 10\n")
    write(tmp_path / "fll_model" / "ss_hot" / "command.log", "fll_model: vvp exit 1\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.slowest_lock_corner(tmp_path)
