import math

import pytest

from analysis import noise
from analysis.record import RecordError

DEVICE = "onoise_total.m.xdut.xota.xcore.{name}.msky130_fd_pr__pfet_01v8 = {value:.10e}"


def write(path, total, devices, resistors=()):
    lines = [f"onoise_total = {total:.10e}"]
    for name, value in devices:
        lines.append(DEVICE.format(name=name, value=value))
        lines.append(DEVICE.format(name=name, value=value / 2).replace("01v8 =", "01v8.id ="))
    for name, value in resistors:
        lines += [f"onoise_total_{name} = {value:.10e}", f"onoise_total_{name}_thermal = {value:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_totals_add_as_powers(tmp_path):
    sample = noise.read_noise(write(tmp_path / "s.txt", 30e-6, [("xminp1", 30e-6)]))
    hold = noise.read_noise(write(tmp_path / "h.txt", 40e-6, [("xmsinkp", 40e-6)]))
    total, shares = noise.combine([sample, hold])
    assert total == pytest.approx(50e-6)
    assert shares["pair"] == pytest.approx(0.36)
    assert shares["sinks"] == pytest.approx(0.64)


def test_device_parts_are_not_counted_twice(tmp_path):
    _, devices = noise.read_noise(write(tmp_path / "h.txt", 10e-6, [("xminp1", 10e-6)], [("rinp", 1e-6)]))
    assert len(devices) == 2
    assert devices["rinp"] == pytest.approx(1e-6)


@pytest.mark.parametrize("first, second", [("xminp1", "xmsrcp"), ("xmsrcp", "xminp1")])
def test_groups_in_either_order(tmp_path, first, second):
    path = write(tmp_path / "h.txt", math.hypot(3e-6, 4e-6), [(first, 3e-6), (second, 4e-6)])
    _, shares = noise.combine([noise.read_noise(path)])
    assert shares[noise.group_of(f"xdut.xota.xcore.{first}")] == pytest.approx(0.36)
    assert shares[noise.group_of(f"xdut.xota.xcore.{second}")] == pytest.approx(0.64)


def test_missing_total_fails(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text(DEVICE.format(name="xminp1", value=1e-6) + "\n")
    with pytest.raises(RecordError, match="onoise_total"):
        noise.read_noise(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text("onoise_total = 1.0e-05\n" + DEVICE.format(name="xminp1", value=1e-6).replace("e-06", "x-06") + "\n")
    with pytest.raises(RecordError):
        noise.read_noise(path)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["absent.txt"]) == 1


def test_extracted_core_is_one_group(tmp_path):
    sample = noise.read_noise(write(tmp_path / "s.txt", 30e-6, [("xminp1", 30e-6)]))
    hold = noise.read_noise(write(tmp_path / "h.txt", 40e-6, [("x17", 30e-6), ("x3", 20e-6), ("xmsinkp", 10e-6)]))
    hold[1]["xdut.xota.xauxfp.xmsinka"] = 10e-6
    total, shares = noise.combine([sample, hold])
    assert total == pytest.approx(50e-6)
    assert shares["core"] == pytest.approx((30 ** 2 + 30 ** 2 + 20 ** 2 + 10 ** 2) / 2500)
    assert shares["aux"] == pytest.approx(0.04)
    assert shares["pair"] == shares["sinks"] == 0


def test_schematic_core_keeps_its_groups(tmp_path):
    hold = noise.read_noise(write(tmp_path / "h.txt", 50e-6, [("xminp1", 30e-6), ("xmsinkp", 40e-6)]))
    _, shares = noise.combine([hold])
    assert shares["pair"] == pytest.approx(0.36)
    assert shares["sinks"] == pytest.approx(0.64)
    assert shares["core"] == 0
