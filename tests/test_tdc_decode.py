import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "test_tdc_decode.sv"

STAGES = 15
RING = 2 * STAGES        # inverter delays a ring period
LAPS = 8
START = RING - 1         # start pattern, node i at i mod 2 with the edge about to rise at node 0
FULL_SCALE = (511, -512)


# RINGS
class Rings:
    """Slow ring of the TDC at rest between conversions, counted in inverter delays from power-up."""

    def __init__(self, position=START):
        self.position = position

    def convert(self, steps, sign=1, sat=0):
        self.position += 2 * steps
        return self.sample(sign, sat)

    def realign(self):
        self.position = RING * (self.position // RING) + START

    def sample(self, sign=1, sat=0):
        state = [index % 2 for index in range(STAGES)]
        for delay in range((self.position - START) % RING):
            state[delay % STAGES] ^= 1
        word = sum(level << index for index, level in enumerate(state))
        return word, self.position // RING % LAPS, sign, sat


def expected_code(steps, lead, sign):
    return steps - lead if sign else lead - steps


# BENCH RUNS
def replay(samples, folder, top="test_tdc_decode", **plusargs):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    (folder / "samples.txt").write_text("".join(f"{word} {laps} {sign} {sat}\n" for word, laps, sign, sat in samples))
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(folder / "bench.vvp"), *RTL, str(BENCH)], check=True)
    args = [f"+{key}={value}" for key, value in plusargs.items()]
    subprocess.run(["vvp", "-n", "bench.vvp", *args], cwd=folder, check=True, capture_output=True)
    return [[int(word) for word in line.split()] for line in (folder / "codes.txt").read_text().splitlines()]


def decode(samples, folder, lead):
    """Realign during reset, then code, saturated, valid and realign after each sample."""
    lines = replay(samples, folder, lead=lead)
    assert len(lines) == len(samples) + 1
    return lines[0][0], lines[1:]


# DECODE
@pytest.mark.parametrize("lead", [0, 5, 15])
@pytest.mark.parametrize("sign", [1, 0])
def test_code_is_advance_less_lead(tmp_path, lead, sign):
    rings = Rings()
    advances = [20, 33, 7, 12, 59, 2]
    samples = [rings.sample(sign)] + [rings.convert(steps, sign) for steps in advances]
    in_reset, rows = decode(samples, tmp_path, lead)
    assert in_reset == 1
    assert [row[0] for row in rows[1:]] == [expected_code(steps, lead, sign) for steps in advances]
    assert [row[2] for row in rows] == [0] + [1] * len(advances)
    assert [row[3] for row in rows] == [0] * len(samples)


def test_lead_preset_moves_every_code(tmp_path):
    rings = Rings()
    samples = [rings.sample()] + [rings.convert(steps) for steps in (10, 11, 12)]
    low = [row[0] for row in decode(samples, tmp_path, 3)[1][1:]]
    high = [row[0] for row in decode(samples, tmp_path, 9)[1][1:]]
    assert low == [7, 8, 9]
    assert high == [1, 2, 3]


@pytest.mark.parametrize("steps", [15, 17, 44, 59])
def test_count_wrap_after_eight_laps(tmp_path, steps):
    # Start four steps before the 120-step wrap of count and phase, and cross it several times.
    rings = Rings(RING * LAPS - 7)
    samples = [rings.sample()] + [rings.convert(steps) for _ in range(24)]
    assert rings.position > 2 * RING * LAPS
    rows = decode(samples, tmp_path, 4)[1]
    assert [row[0] for row in rows[1:]] == [steps - 4] * 24
    assert all(row[2] == 1 for row in rows[1:])


@pytest.mark.parametrize("sign", [1, 0])
def test_saturated_code_realigns_and_drops_the_next(tmp_path, sign):
    rings = Rings()
    samples = [rings.sample(sign), rings.convert(20, sign), rings.convert(37, sign, sat=1)]
    rings.realign()
    samples += [rings.convert(25, sign), rings.convert(21, sign), rings.convert(18, sign)]
    rows = decode(samples, tmp_path, 6)[1]

    assert rows[1] == [expected_code(20, 6, sign), 0, 1, 0]
    assert rows[2] == [FULL_SCALE[1 - sign], 1, 1, 1]
    assert rows[3][1:] == [0, 0, 0]
    assert rows[4] == [expected_code(21, 6, sign), 0, 1, 0]
    assert rows[5] == [expected_code(18, 6, sign), 0, 1, 0]


def test_saturated_codes_in_a_row_stay_valid(tmp_path):
    rings = Rings()
    samples = [rings.sample()]
    for sign in (1, 1, 0, 1):
        samples.append(rings.convert(50, sign, sat=1))
        rings.realign()
    samples += [rings.convert(30, 0), rings.convert(31, 0)]
    rows = decode(samples, tmp_path, 2)[1]
    assert [row[0] for row in rows[1:5]] == [511, 511, -512, 511]
    assert [row[1:] for row in rows[1:5]] == [[1, 1, 1]] * 4
    assert rows[5][1:] == [0, 0, 0]
    assert rows[6] == [-29, 0, 1, 0]


def test_saturated_first_code_is_valid(tmp_path):
    rings = Rings()
    samples = [rings.convert(40, 0, sat=1)]
    rings.realign()
    samples += [rings.convert(9), rings.convert(10)]
    in_reset, rows = decode(samples, tmp_path, 4)
    assert in_reset == 1
    assert rows == [[-512, 1, 1, 1], [rows[1][0], 0, 0, 0], [6, 0, 1, 0]]


def test_matches_emulated_tdc(tmp_path):
    generator = random.Random(11)
    lead = 5
    rings = Rings(START + 2 * generator.randrange(RING * LAPS // 2))
    samples, expected = [rings.sample()], [None]
    realigned = False
    for _ in range(300):
        sign = generator.randint(0, 1)
        sat = int(generator.random() < 0.08)
        steps = generator.randint(lead, 60)
        samples.append(rings.convert(steps, sign, sat))
        if sat:
            expected.append([FULL_SCALE[1 - sign], 1, 1, 1])
        elif realigned:
            expected.append([None, 0, 0, 0])
        else:
            expected.append([expected_code(steps, lead, sign), 0, 1, 0])
        if sat:
            rings.position += 2 * generator.randrange(RING)
            rings.realign()
        realigned = bool(sat)
    rows = decode(samples, tmp_path, lead)[1]
    assert sum(row[1] for row in rows) > 10
    for row, wanted in zip(rows[1:], expected[1:]):
        if wanted[0] is None:
            assert row[1:] == wanted[1:]
        else:
            assert row == wanted


def test_garbled_sample_fails(tmp_path):
    samples = [Rings().sample(), ("21845", "x", 1, 0)]
    with pytest.raises(subprocess.CalledProcessError):
        decode(samples, tmp_path, 4)


def test_missing_lead_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        replay([Rings().sample()], tmp_path)


# CONTROLLER
def control(samples, folder, lead=4, trim=0, offset=0, kp=64, ki=512):
    """Code, valid, saturated, realign, fine word, lock count, lock, trim and cal after each edge.

    The first two edges release the reset synchronizer, so the decode sees samples from the third on.
    """
    lines = replay(samples, folder, "test_ctrl", lead=lead, trim=trim, offset=offset, kp=kp, ki=ki)
    assert len(lines) == len(samples)
    return [dict(zip(("code", "valid", "saturated", "realign", "fine", "steady", "lock", "trim", "cal"), line))
            for line in lines]


def test_filter_holds_on_a_dropped_code(tmp_path):
    # Every in-range code reads one LSB over the target, so each valid code moves the word.
    rings = Rings()
    samples = [rings.sample()] * 3 + [rings.convert(11) for _ in range(6)]
    samples.append(rings.convert(60, sat=1))
    rings.realign()
    samples += [rings.convert(11) for _ in range(6)]
    rows = control(samples, tmp_path, lead=4, offset=6 * 32)

    dropped = [index for index, row in enumerate(rows) if index >= 2 and not row["valid"]]
    assert dropped == [2, 10]
    for index in range(3, len(rows)):
        if rows[index - 1]["valid"]:
            assert rows[index]["fine"] != rows[index - 1]["fine"]
        else:
            assert rows[index]["fine"] == rows[index - 1]["fine"]

    # The saturated code pulls the word far down, since a late CKV lowers it.
    assert rows[10]["fine"] < rows[9]["fine"] - 15 * 32


def test_lock_counts_valid_codes_only(tmp_path):
    rings = Rings()
    samples = [rings.sample()] * 3 + [rings.convert(10) for _ in range(40)]
    samples.append(rings.convert(70, sat=1))

    # The dropped code after the realignment is made to read on target, so counting it would show.
    before = rings.position // 2
    rings.realign()
    samples.append(rings.convert((before + 10 - rings.position // 2) % (STAGES * LAPS)))
    samples += [rings.convert(10) for _ in range(2)]
    rows = control(samples, tmp_path, lead=4, offset=6 * 32)
    assert rows[-3]["code"] == 6

    # The first code after reset is dropped, so lock follows the 32nd valid code on target.
    first = next(index for index, row in enumerate(rows) if row["lock"])
    assert first == 3 + 32
    assert [row["steady"] for row in rows[3:7]] == [0, 1, 2, 3]

    # The saturated code restarts the count and the dropped code after it neither counts nor restarts.
    sat_index = 3 + 40
    assert rows[sat_index]["saturated"] == 1
    assert rows[sat_index + 1]["steady"] == 0
    assert rows[sat_index + 1]["valid"] == 0
    assert rows[sat_index + 2]["steady"] == 0
    assert rows[sat_index + 3]["steady"] == 1
    assert all(row["lock"] for row in rows[first:])


def test_four_saturated_codes_lose_lock(tmp_path):
    rings = Rings()
    samples = [rings.sample()] * 3 + [rings.convert(10) for _ in range(36)]
    for _ in range(4):
        samples.append(rings.convert(70, sat=1))
        rings.realign()
    samples += [rings.convert(10) for _ in range(2)]
    rows = control(samples, tmp_path, lead=4, offset=6 * 32)

    first_sat = 3 + 36
    assert rows[first_sat]["lock"] == 1
    assert all(row["saturated"] and row["valid"] for row in rows[first_sat:first_sat + 4])
    assert [row["lock"] for row in rows[first_sat + 1:first_sat + 5]] == [1, 1, 1, 0]


@pytest.mark.parametrize("trim", [0, 1, 18, 31])
def test_held_controls(tmp_path, trim):
    rings = Rings()
    rows = control([rings.sample()] * 3 + [rings.convert(10)], tmp_path, trim=trim)
    assert all(row["trim"] == trim and row["cal"] == 0 for row in rows)
    assert [row["realign"] for row in rows] == [1, 1, 0, 0]
