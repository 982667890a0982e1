import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("layout_ota_core", Path(__file__).resolve().parent.parent / "scripts" / "layout_ota_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

# Mirrors whose sides share a gate are told apart by their drains.
DRAINS = {"vbn": {"foldp", "foldn"}, "ctrl": {"srcp", "srcn"}, "vbp": {"tail"}}


@pytest.fixture(scope="module")
def fingers():
    """(device, x, y) in um of every finger but the dummies, named by its gate or by its drain."""
    found = []
    for row in layout.draw("ota_core").rows:
        for island in row.islands:
            for n, (x, gate) in enumerate(zip(island.gate_x, island.gates)):
                ends = {island.stripes[n], island.stripes[n + 1]}
                if len(ends | {gate}) == 1:
                    continue
                device = (ends & DRAINS[gate]).pop() if gate in DRAINS else gate
                found.append((device, (x + island.length / 2) / 1000, (row.y + row.width / 2) / 1000))
    return found


def centroid(fingers, side):
    points = [(x, y) for name, x, y in fingers if name == side]
    return len(points), sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def test_finger_counts(fingers):
    wanted = {"inp": 36, "inn": 36, "foldp": 52, "foldn": 52, "srcp": 31, "srcn": 31, "tail": 44,
              "ncasp": 8, "ncasn": 8, "pcasp": 16, "pcasn": 16}
    assert {device: centroid(fingers, device)[0] for device in wanted} == wanted
    assert len(fingers) == sum(wanted.values())


def test_pair_is_common_centroid(fingers):
    _, xp, yp = centroid(fingers, "inp")
    _, xn, yn = centroid(fingers, "inn")
    assert xp == pytest.approx(xn, abs=0.005) and yp == yn
    assert xp == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("sides", [("foldp", "foldn"), ("srcp", "srcn")])
def test_mirrors_share_a_centroid_across_rows(fingers, sides):
    assert centroid(fingers, sides[0])[1] == pytest.approx(centroid(fingers, sides[1])[1], abs=0.005)


def test_cascodes_are_mirrored(fingers):
    for left, right in (("ncasp", "ncasn"), ("pcasp", "pcasn")):
        xs = sorted(x for device, x, _ in fingers if device == left)
        assert xs == pytest.approx(sorted(-x for device, x, _ in fingers if device == right))
