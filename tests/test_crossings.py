import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

CORNERS = ["ss_m20C_1v98", "ff_85C_1v62"]
BENCHES = ["ota_gain", "trim_dac", "startup"]
ROWS = [
    {"name": "ota_gain", "figure": "ota_gain.gain_db", "min": 80, "unit": "dB"},
    {"name": "ota_headroom", "figure": "ota_gain.headroom_mv", "min": 50, "unit": "mV"},
    {"name": "trim_step_error", "figure": "trim_dac.step_error_max", "max": 0.15, "samples": 8},
    {"name": "startup", "figure": "startup.settle_us", "max": 2, "unit": "us"},
]
LOG = """\
ota_gain ss_m20C_1v98: gain_db=86.5, headroom_mv=48.2, fc=2.1e+08..2.7e+08
ota_gain ff_85C_1v62: gain_db=88.1, headroom_mv=61, fc=2.2e+08..2.9e+08 and 14 more
trim_dac ss_m20C_1v98: unit_ua=0.41, step_error_max=0.021
trim_dac ff_85C_1v62: unit_ua=0.43, step_error_max=0.034
startup ss_m20C_1v98: settle_us=1.4
startup ff_85C_1v62: the post of bench startup exited with 1: startup: a node is still moving
row startup, not measured: 1 of 2 runs gave no value
"""
VALUES = """\
row,where,value,unit,netlist
ota_gain,ss_m20C_1v98,86.5,dB,configured
ota_gain,ff_85C_1v62,88.1,dB,configured
ota_headroom,ss_m20C_1v98,48.2,mV,configured
ota_headroom,ff_85C_1v62,61,mV,configured
startup,ss_m20C_1v98,1.4,us,configured
"""


def make_run(folder, values=VALUES, log=LOG):
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "sim.log").write_text(log)
    return folder


def table_of(folder):
    runs = crossings_table.read_log(folder / "sim.log", BENCHES, CORNERS)
    values = crossings_table.read_values(folder / "spec" / "values.csv")
    return crossings_table.build((CORNERS, BENCHES, ROWS), values, runs)


def test_values_land_in_their_cells(tmp_path):
    lines, _ = table_of(make_run(tmp_path))
    gain = next(line for line in lines if "| ota_gain |" in line)
    assert gain.endswith("| 86.5 | 88.1 |")
    dac = next(line for line in lines if "| trim_dac |" in line)
    assert "trim_step_error (nominal)" in dac and dac.endswith("| 0.021 | 0.034 |")


def test_min_and_max_misses_are_flagged(tmp_path):
    lines, failures = table_of(make_run(tmp_path))
    headroom = next(line for line in lines if "| ota_headroom |" in line)
    assert headroom.endswith("| **48.2 missed** | 61 |")
    assert any("ota_headroom at ss_m20C_1v98" in failure for failure in failures)
    assert not any("ota_gain at" in failure for failure in failures)


def test_ranges_and_shortened_summaries_are_figures():
    assert crossings_table.figures_of("fc=2.1e+08..2.7e+08, pm_deg=63.3 and 14 more") == {"fc": "2.1e+08..2.7e+08", "pm_deg": "63.3"}
    assert crossings_table.figures_of("the post of bench startup exited with 1: startup: a=b") is None
    assert crossings_table.figures_of("no line 'name = number' was printed") is None


@pytest.mark.parametrize("value, met", [(1.9, True), (2.1, False), (79.0, None)])
def test_limit_sides(value, met):
    if met is None:
        assert not crossings_table.within(ROWS[0], value)
        assert crossings_table.within(ROWS[0], 81.0)
    else:
        assert crossings_table.within(ROWS[3], value) is met


def test_failed_run_is_listed(tmp_path):
    lines, failures = table_of(make_run(tmp_path))
    startup = next(line for line in lines if "| startup |" in line)
    assert startup.endswith("| 1.4 | failed |")
    assert any(failure.startswith("startup at ff_85C_1v62: the post") for failure in failures)


def test_bench_without_rows_shows_every_figure(tmp_path):
    rows = [row for row in ROWS if not row["figure"].startswith("trim_dac.")]
    folder = make_run(tmp_path)
    runs = crossings_table.read_log(folder / "sim.log", BENCHES, CORNERS)
    lines, _ = crossings_table.build((CORNERS, BENCHES, rows), crossings_table.read_values(folder / "spec" / "values.csv"), runs)
    assert any(line.startswith("| trim_dac | unit_ua |") and line.endswith("| 0.41 | 0.43 |") for line in lines)


def test_run_missing_from_the_log_fails(tmp_path):
    log = "\n".join(line for line in LOG.split("\n") if not line.startswith("trim_dac ff"))
    with pytest.raises(crossings_table.TableError, match="trim_dac at ff_85C_1v62"):
        table_of(make_run(tmp_path, log=log))


def test_garbled_values_fail(tmp_path):
    with pytest.raises(crossings_table.TableError, match="unreadable"):
        table_of(make_run(tmp_path, values=VALUES + "startup,ff_85C_1v62,fast,us,configured\n"))


def test_missing_run_folder_fails(tmp_path):
    assert crossings_table.main([str(tmp_path / "absent"), "--benches", "ota_gain", "--command", "make crossings",
                                 "--date", "today",
                                 "--out", str(tmp_path / "crossings.md")]) == 1
    assert not (tmp_path / "crossings.md").exists()


def test_crossings_take_the_channel_rows():
    channel = tomllib.loads((ROOT / "signoff" / "kethold.toml").read_text())
    crossings = tomllib.loads((ROOT / "crossings" / "kethold.toml").read_text())
    assert crossings["include"] == "signoff/kethold.toml"
    assert not {"spec", "bench", "library", "cell"} & set(crossings)
    corners, rows = crossings_table.read_config(ROOT / "crossings" / "kethold.toml")
    assert corners and not {corner["name"] for corner in channel.get("corner", [])} & set(corners)
    _, channel_rows = crossings_table.read_config(ROOT / "signoff" / "kethold.toml")
    assert rows == channel_rows
    assert {row["name"] for row in channel["spec"] if "at" not in row} <= {row["name"] for row in rows}
    assert not [row for row in rows if "at" in row]
