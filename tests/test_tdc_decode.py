import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402


def ring_levels(position):
    """Node levels after the ring edge has moved position inverter delays from the preset state."""
    levels = tdc.held_ring_state()
    for delay in range(position % (2 * tdc.STAGES)):
        node = delay % tdc.STAGES
        levels[node] ^= 1
    return levels


def sample(position, sign=1, sat=0):
    laps = ((position - 1) // (2 * tdc.STAGES) + 1) % tdc.LAPS
    return ring_levels(position), laps, sign, sat


def run_rtl(samples, folder):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    lines = []
    for levels, laps, sign, sat in samples:
        word = sum(level << index for index, level in enumerate(levels))
        lines.append(f"{word} {laps} {sign} {sat}")
    (folder / "samples.txt").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "decode.vvp"), str(ROOT / "rtl" / "tdc_decode.sv"),
                    str(ROOT / "tests" / "test_tdc_decode.sv")], check=True)
    subprocess.run(["vvp", "decode.vvp"], cwd=folder, check=True, capture_output=True)
    rows = [line.split() for line in (folder / "codes.txt").read_text().splitlines()]
    return [int(code) for code, _ in rows], [bool(int(flag)) for _, flag in rows]


def test_known_advances():
    positions = [31, 31 + 2 * 20, 31 + 2 * 20 + 2 * 33, 31 + 2 * 20 + 2 * 33 + 2 * 7]
    samples = [sample(p) for p in positions]
    codes, _ = tdc.decode(samples, head_start=0)
    assert codes == [0, 20, 33, 7]
    codes, _ = tdc.decode([sample(p, sign=0) for p in positions], head_start=0)
    assert codes == [0, -20, -33, -7]


def test_head_start_is_subtracted():
    samples = [sample(41), sample(41 + 2 * 10)]
    assert tdc.decode(samples, head_start=6)[0] == [0, 4]
    assert tdc.decode([sample(41, 0), sample(41 + 2 * 10, 0)], head_start=6)[0] == [0, -4]


def test_saturation_takes_the_sign():
    samples = [sample(41), sample(61, sign=1, sat=1), sample(81, sign=0, sat=1)]
    codes, flags = tdc.decode(samples)
    assert codes[1:] == [511, -512]
    assert flags == [False, True, True]


def test_rtl_matches_python(tmp_path):
    generator = random.Random(7)
    position, samples = 45, []
    for _ in range(200):
        position += generator.randint(12, 2 * 50)
        sat = 1 if generator.random() < 0.05 else 0
        samples.append(sample(position, sign=generator.randint(0, 1), sat=sat))
    expected, expected_flags = tdc.decode(samples)
    codes, flags = run_rtl(samples, tmp_path)
    assert codes == expected
    assert flags == expected_flags
