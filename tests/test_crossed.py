import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossed  # noqa: E402
from crossed import CrossedError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "crossed_dco.log").read_text()
HEADER = (CASES / "crossed_header.spice").read_text()
SLOW_COLD = crossed.CROSSINGS[0]


def place_run(top, crossing, bench, log, header=HEADER):
    where = top / crossing / bench / "spec" / bench / "corner"
    where.mkdir(parents=True)
    (where / "command.log").write_text(log)
    (where / "header.spice").write_text(header)
    return top / crossing / bench


def header_for(crossing):
    settings = crossing["settings"]
    lines = [f".param {name}={value}" for name, value in settings.items() if name != "temp"]
    model = f".include /pdk/7nm_{crossing['corner'].upper()}.pm"
    return "\n".join(["* crossing", model, f".temp {settings['temp']}"] + lines) + "\n"


# FIGURES
def test_known_log_is_read():
    figures = crossed.read_figures(LOG)
    assert figures["fmin_ghz"] == 3.1234
    assert figures["fmax_ghz"] == 7.4567
    assert figures["overlap_pct"] == 8.75
    assert figures["cpu_s"] == 301
    assert "worst overlap between bands 5 and 6" not in figures


def test_missing_figure_fails(tmp_path):
    folder = place_run(tmp_path, "slow_cold", "dco", LOG.replace("overlap_pct = 8.75\n", ""))
    with pytest.raises(CrossedError, match="overlap_pct"):
        crossed.read_run(folder, "dco", SLOW_COLD)


@pytest.mark.parametrize("line", ["fmax_ghz = 7.45.1", "fmax_ghz =", "fmax_ghz = nan", "fmax ghz = 7.4"])
def test_garbled_line_fails(line):
    with pytest.raises(CrossedError):
        crossed.read_figures(LOG.replace("fmax_ghz = 7.4567", line))


def test_figure_printed_twice_fails():
    with pytest.raises(CrossedError, match="twice"):
        crossed.read_figures(LOG + "fmin_ghz = 3.0\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(CrossedError, match="found 0"):
        crossed.read_run(tmp_path / "slow_cold" / "dco", "dco", SLOW_COLD)


# DECK HEADER
def test_header_of_the_crossing_passes(tmp_path):
    folder = place_run(tmp_path, "slow_cold", "dco", LOG)
    assert crossed.read_run(folder, "dco", SLOW_COLD)["fmax_ghz"] == 7.4567


@pytest.mark.parametrize("old, new", [(".temp -40.0", ".temp 125.0"), (".param vdd=0.665", ".param vdd=0.7"),
                                      ("7nm_SS.pm", "7nm_FF.pm"),
                                      (".param cscale=1.2", ".param cscale=0.8")])
def test_setting_not_taken_fails(tmp_path, old, new):
    folder = place_run(tmp_path, "slow_cold", "dco", LOG, HEADER.replace(old, new))
    with pytest.raises(CrossedError, match="header"):
        crossed.read_run(folder, "dco", SLOW_COLD)


def test_garbled_header_fails():
    with pytest.raises(CrossedError, match="number"):
        crossed.read_header(HEADER.replace(".param vdd=0.665", ".param vdd=0.6.65"))


def test_header_without_temp_fails():
    with pytest.raises(CrossedError, match="no temp"):
        crossed.check_header(crossed.read_header(HEADER.replace(".temp -40.0\n", "")), "ss", SLOW_COLD["settings"])


# LIMITS
def test_limits_on_both_sides():
    low = {"name": "range_low", "max": 3.5}
    high = {"name": "range_high", "min": 7.0}
    band = {"name": "duty", "min": 47.5, "max": 52.5}
    assert crossed.judge(3.4, low) and not crossed.judge(3.6, low)
    assert crossed.judge(7.1, high) and not crossed.judge(6.9, high)
    assert crossed.judge(50.0, band) and not crossed.judge(47.4, band) and not crossed.judge(52.6, band)
    assert crossed.limit_text(band) == "47.5 to 52.5"
    assert crossed.limit_text(low) == "at most 3.5"
    with pytest.raises(CrossedError):
        crossed.judge(1.0, {"name": "loose"})


def test_project_limits_cover_every_figure():
    limits = crossed.load_limits()
    for bench, names in crossed.FIGURES.items():
        for name in names:
            assert f"{bench}.{name}" in limits


# RESULTS TABLE
def test_table_over_every_crossing(tmp_path):
    logs = {"dco": LOG, "divider": "fmax_ghz = 8.1\nretime_margin_ps = 6.5\ncpu_s = 200\n",
            "dcc": "duty_pct = 51.2\ncpu_s = 600\n"}
    for crossing in crossed.CROSSINGS:
        for bench, log in logs.items():
            place_run(tmp_path, crossing["name"], bench, log, header_for(crossing))
    table, cpu, failures = crossed.results(tmp_path, crossed.load_limits())
    assert failures == []
    assert len(table) == 6 * len(crossed.CROSSINGS)
    assert cpu[("slow_cold", "dcc")] == 600
    status = {entry["figure"]: entry["inside"] for entry in table[:6]}
    assert status == {"dco.fmin_ghz": True, "dco.fmax_ghz": True, "dco.overlap_pct": False,
                      "divider.fmax_ghz": True, "divider.retime_margin_ps": False, "dcc.duty_pct": True}
    text = crossed.markdown(table)
    assert "| Slow and cold | band_overlap | dco.overlap_pct | 8.75 | at least 10 | % | **outside** |" in text
    assert text.count("not run") == 2 * len(crossed.CROSSINGS)


def test_failed_run_is_not_measured_and_fails(tmp_path):
    for crossing in crossed.CROSSINGS:
        for bench in crossed.FIGURES:
            place_run(tmp_path, crossing["name"], bench, LOG + "retime_margin_ps = 12\nduty_pct = 50\n",
                      header_for(crossing))
    broken = tmp_path / "slow_cold" / "dcc" / "spec" / "dcc" / "corner" / "command.log"
    broken.write_text("s404_d40: still moving\nTraceback (most recent call last):\n    figures = measure(folder)\n"
                      "rasvel.spice.SimulationError: s404_d40 has not settled\n")
    document = tmp_path / "crossed.md"
    document.write_text(f"# Crossed\n\n{crossed.BEGIN}\n{crossed.END}\n")
    table, _, failures = crossed.results(tmp_path, crossed.load_limits())
    assert failures == ["slow_cold dcc: the bench stopped (rasvel.spice.SimulationError: s404_d40 has not settled)"]
    duty = next(entry for entry in table if entry["figure"] == "dcc.duty_pct")
    assert duty["value"] is None and duty["inside"] is None
    assert crossed.main(["crossed.py", str(tmp_path), str(document)]) == 1
    assert "| Slow and cold | duty | dcc.duty_pct | none | 47.5 to 52.5 | % | **not measured** |" in document.read_text()


def test_missing_figure_names_the_error(tmp_path):
    log = LOG.replace("overlap_pct = 8.75\n", "") + "Error: band 6 did not oscillate\n"
    folder = place_run(tmp_path, "slow_cold", "dco", log)
    with pytest.raises(CrossedError, match=r"no overlap_pct printed \(Error: band 6 did not oscillate\)"):
        crossed.read_run(folder, "dco", SLOW_COLD)


def test_document_block_is_replaced():
    document = f"# Notes\n\n{crossed.BEGIN}\nold\n{crossed.END}\n\nAfter.\n"
    assert crossed.replace_table(document, "new") == f"# Notes\n\n{crossed.BEGIN}\nnew\n{crossed.END}\n\nAfter.\n"
    with pytest.raises(CrossedError):
        crossed.replace_table("# Notes\n\nno block\n", "new")
