import math
from pathlib import Path

import numpy as np
import pytest

from analysis import noise
from analysis.record import RecordError

ROOT = Path(__file__).resolve().parent.parent

DEVICE = "onoise_total.m.{path}.msky130_fd_pr__nfet_01v8"

CORE = """* extracted
.subckt ota_core inp inn outp outn ctrl foldp foldn ncasp ncasn srcp srcn pcasp pcasn vbp vbn vdd vss
X0 foldp inp tail tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.18
X1 foldn vbn vss vss sky130_fd_pr__nfet_01v8
+ ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X2 vdd ctrl srcp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
X3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
X4 outn ncasn foldn vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.3
X5 outp pcasp srcp srcp sky130_fd_pr__pfet_01v8 w=7.5 l=0.18
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
Cw0 ctrl foldn 2.5e-17
.ends
"""


def write_run(path, devices, total=None, flicker=()):
    """A 'print all' of an integrated noise plot; devices as (key, rms), with an id part and a flicker part."""
    flicker = dict(flicker)
    power = sum(value ** 2 for _, value in devices)
    lines = [f"inoise_total = 1.0e+00", f"onoise_total = {math.sqrt(power) if total is None else total:.10e}"]
    for key, value in devices:
        part = flicker.get(key, 0.0)
        if key.startswith("r"):
            lines += [f"onoise_total_{key} = {value:.10e}", f"onoise_total_{key}_1overf = {part:.10e}",
                      f"onoise_total_{key}_thermal = {math.sqrt(value ** 2 - part ** 2):.10e}"]
        else:
            head = DEVICE.format(path=key)
            lines += [f"{head} = {value:.10e}", f"{head}.1overf = {part:.10e}",
                      f"{head}.id = {math.sqrt(value ** 2 - part ** 2):.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_spectrum(path, frequency, density):
    rows = [" frequency         onoise_spectrum  "]
    rows += [f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_folder(folder, sampled_devices, hold_devices, cs=1.2e-12, cb=0.1e-12, temp_c=27.0):
    (folder / noise.CAPS).write_text(f"temp_c = {temp_c:.10e}\ncs_f = {cs:.10e}\ncb_f = {cb:.10e}\n")
    write_run(folder / noise.SAMPLE, sampled_devices)
    write_run(folder / noise.HOLD, hold_devices)
    hold = math.sqrt(sum(value ** 2 for _, value in hold_devices))
    frequency = np.logspace(3, 9, 121)
    # flat, so the share below 1 MHz is (1M - 1k) / (1G - 1k)
    write_spectrum(folder / noise.HOLD_SPECTRUM, frequency, np.full(121, hold / math.sqrt(1e9 - 1e3)))
    (folder / noise.NETLIST).write_text(CORE)
    return folder


# sampled kT/C
def test_sampled_noise_known_answers():
    assert noise.sampled_noise(1.2e-12, 0.0, 27.0) == pytest.approx(83.107e-6, rel=1e-4)
    assert noise.sampled_noise(1.2e-12, 0.1e-12, 27.0) == pytest.approx(86.500e-6, rel=1e-4)
    assert noise.sampled_noise(1.2e-12, 0.1e-12, 85.0) == pytest.approx(94.489e-6, rel=1e-4)


def test_sampled_noise_grows_with_the_summing_node():
    assert noise.sampled_noise(1e-12, 1e-12, 27.0) == pytest.approx(math.sqrt(2) * noise.sampled_noise(1e-12, 0, 27.0))


@pytest.mark.parametrize("cs, cb, temp_c", [(0.0, 0.1e-12, 27.0), (-1.2e-12, 0.1e-12, 27.0),
                                            (1.2e-12, -0.1e-12, 27.0), (1.2e-12, 0.1e-12, -300.0)])
def test_sampled_noise_refuses_impossible_inputs(cs, cb, temp_c):
    with pytest.raises(RecordError):
        noise.sampled_noise(cs, cb, temp_c)


def test_caps_are_read(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text("temp_c = 8.5000000000e+01\ncs_f = 1.2000000000e-12\ncb_f = 1.0579184731e-13\n")
    assert noise.read_caps(path) == (1.2e-12, 1.0579184731e-13, 85.0)


# missing or garbled inputs of both readers of the bench's text files
BAD_FILES = [(noise.read_caps, "temp_c = 27\ncs_f = 1.2e-12\n"), (noise.read_caps, "temp_c = 27\ncs_f = 1.2x-12\ncb_f = 1e-13\n"),
             (noise.read_caps, "temp_c = 27\ncs_f = nan\ncb_f = 1e-13\n"),
             (noise.read_spectrum, ""), (noise.read_spectrum, " frequency  v(out) \n 1e3 1e-9 \n 1e4 1e-9 \n"),
             (noise.read_spectrum, " frequency  onoise_spectrum \n 1e3 1e-9 \n 1e4 1x-9 \n"),
             (noise.read_spectrum, " frequency  onoise_spectrum \n 1e4 1e-9 \n 1e3 1e-9 \n"),
             (noise.read_spectrum, " frequency  onoise_spectrum \n 1e3 1e-9 \n")]


@pytest.mark.parametrize("reader, text", BAD_FILES)
def test_missing_or_garbled_file_fails(tmp_path, reader, text):
    path = tmp_path / "in.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        reader(path)


def test_missing_caps_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        noise.read_caps(tmp_path / "absent.txt")


# .noise runs
def test_device_parts_are_not_counted_twice(tmp_path):
    run = noise.read_noise(write_run(tmp_path / "h.txt", [("xa.xm1", 3e-6), ("rinp", 4e-6)],
                                     flicker=[("xa.xm1", 1e-6), ("rinp", 2e-6)]))
    assert run.total == pytest.approx(5e-6)
    assert sorted(run.devices) == ["m.xa.xm1.msky130_fd_pr__nfet_01v8", "rinp"]
    assert run.flicker == pytest.approx(5e-12)


def test_resistor_inside_a_cell_is_a_device(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text("onoise_total = 5e-06\nonoise_total_r.xota.xr1.r0 = 5e-06\nonoise_total_r.xota.xr1.r0_thermal = 5e-06\n")
    assert noise.read_noise(path).devices == {"r.xota.xr1.r0": pytest.approx(5e-6)}


def test_unread_contributions_fail(tmp_path):
    path = write_run(tmp_path / "h.txt", [("xa.xm1", 3e-6)], total=6e-6)
    with pytest.raises(RecordError, match="add to"):
        noise.read_noise(path)


def test_missing_total_fails(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text(DEVICE.format(path="xa.xm1") + " = 1e-06\n")
    with pytest.raises(RecordError, match="onoise_total"):
        noise.read_noise(path)


def test_garbled_value_fails(tmp_path):
    path = write_run(tmp_path / "h.txt", [("xa.xm1", 1e-6)])
    path.write_text(path.read_text().replace("e-06\n", "x-06\n", 1))
    with pytest.raises(RecordError):
        noise.read_noise(path)


# spectrum
def test_flat_band_power():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    assert noise.band_power(frequency, np.full(4, 2e-9)) == pytest.approx(4e-18 * (1e6 - 1e3))
    assert noise.band_power(frequency, np.full(4, 2e-9), 3e4) == pytest.approx(4e-18 * (3e4 - 1e3))


def test_flicker_band_power():
    frequency = np.logspace(3, 9, 13)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.band_power(frequency, density) == pytest.approx(1e-12 * math.log(1e6))
    assert noise.band_power(frequency, density, 1e6) == pytest.approx(1e-12 * math.log(1e3))


def test_share_below_the_corner():
    frequency = np.logspace(3, 9, 61)
    density = np.full(61, 1e-9)
    total = math.sqrt(1e-18 * (1e9 - 1e3))
    assert noise.below_share(frequency, density, total) == pytest.approx((1e6 - 1e3) / (1e9 - 1e3))
    with pytest.raises(RecordError, match="spectrum"):
        noise.below_share(frequency, density, 2 * total)


# groups
def test_extracted_core_splits_by_gate_net(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert noise.core_groups(path) == {"x0": "pair", "x1": "sinks", "x2": "sources", "x3": "tail",
                                       "x4": "cascodes", "x5": "cascodes", "x6": "other"}


def test_schematic_core_splits_as_its_names_say():
    names = [("xmin", "pair"), ("xmtail", "tail"), ("xmsink", "sinks"), ("xmsrc", "sources"), ("xmncas", "cascodes"),
             ("xmpcas", "cascodes")]
    groups = noise.core_groups(ROOT / "cells" / "ota_core.sp")
    checked = 0
    for device, group in groups.items():
        for prefix, expected in names:
            if device.startswith(prefix):
                assert group == expected, device
                checked += 1
    assert checked > 10


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(RecordError, match="ota_core"):
        noise.core_groups(path)


def test_core_device_missing_from_the_netlist_fails():
    with pytest.raises(RecordError, match="x9"):
        noise.group_of(DEVICE.format(path="xota.xcore.x9")[len("onoise_total."):], {"x0": "pair"})


@pytest.mark.parametrize("key, group", [
    ("m.xota.xauxfp.xmsinka.msky130_fd_pr__nfet_01v8", "aux"),
    ("m.xtrims.xmref0.msky130_fd_pr__pfet_01v8", "trim"),
    ("m.xbias.xmin.msky130_fd_pr__nfet_01v8", "bias"),
    ("m.xcompare.xminp.msky130_fd_pr__nfet_01v8", "comparator"),
    ("m.xswmesp.msky130_fd_pr__nfet_01v8", "switches"),
    ("rinp", "source"),
    ("rhinn", "source"),
    ("r.xota.xr1.r0", "other"),
])
def test_groups_by_path(key, group):
    assert noise.group_of(key, {}) == group


def test_sampled_power_is_split_as_its_run(tmp_path):
    sample = noise.read_noise(write_run(tmp_path / "s.txt", [("xswmesp", 3e-6), ("xswinp1", 4e-6)]))
    hold = noise.read_noise(write_run(tmp_path / "h.txt", [("xota.xcore.x0", 40e-6)]))
    total, shares = noise.combine(30e-6, sample, hold, {"x0": "pair"})
    assert total == pytest.approx(50e-6)
    assert shares["switches"] == pytest.approx(0.36)
    assert shares["pair"] == pytest.approx(0.64)
    assert sum(shares.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("x0", "x1"), ("x1", "x0")])
def test_core_groups_in_either_order(tmp_path, first, second):
    sample = noise.read_noise(write_run(tmp_path / "s.txt", [("xswmesp", 1e-6)]))
    hold = noise.read_noise(write_run(tmp_path / "h.txt", [(f"xota.xcore.{first}", 30e-6),
                                                           (f"xota.xcore.{second}", 40e-6)]))
    core = {"x0": "pair", "x1": "sinks"}
    _, shares = noise.combine(0.0, sample, hold, core)
    assert shares[core[first]] == pytest.approx(0.36)
    assert shares[core[second]] == pytest.approx(0.64)


# the post script
def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, [("xswmesp", 3e-6), ("rinp", 4e-6)], [("xota.xcore.x0", 30e-6), ("xota.xcore.x1", 40e-6)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    figures = {}
    for line in capsys.readouterr().out.strip().split("\n"):
        name, value = line.split(" = ")
        figures[name] = float(value)
    sampled = noise.sampled_noise(1.2e-12, 0.1e-12, 27.0) * 1e6
    assert figures["sampled_uv"] == pytest.approx(sampled, rel=1e-5)
    assert figures["sampled_run_uv"] == pytest.approx(5.0)
    assert figures["hold_uv"] == pytest.approx(50.0)
    assert figures["noise_uv"] == pytest.approx(math.hypot(sampled, 50.0), rel=1e-5)
    assert figures["cs_ff"] == pytest.approx(1200) and figures["cb_ff"] == pytest.approx(100)
    assert figures["hold_below_1mhz_pct"] == pytest.approx(100 * (1e6 - 1e3) / (1e9 - 1e3), rel=1e-4)
    assert figures["hold_flicker_pct"] == 0
    power = sampled ** 2 + 2500
    assert figures["share_sinks_pct"] == pytest.approx(100 * 1600 / power, rel=1e-5)
    assert figures["share_source_pct"] == pytest.approx(100 * 0.64 * sampled ** 2 / power, rel=1e-5)


def test_estimate_without_netlist_has_no_shares(tmp_path):
    write_folder(tmp_path, [("xswmesp", 3e-6)], [("xota.xcore.x0", 30e-6)])
    figures = noise.estimate(tmp_path)
    assert figures["hold_uv"] == pytest.approx(30.0)
    assert not any(name.startswith("share_") for name in figures)


@pytest.mark.parametrize("missing", [noise.CAPS, noise.SAMPLE, noise.HOLD, noise.HOLD_SPECTRUM, noise.NETLIST])
def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, missing):
    write_folder(tmp_path, [("xswmesp", 3e-6)], [("xota.xcore.x0", 30e-6)])
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 1
