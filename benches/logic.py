import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rasvel import slots, spice  # noqa: E402

PLANT = ["model/plant.sv", "model/plant_dco.sv", "model/plant_divider.sv", "model/plant_tdc.sv"]
BENCH = "benches/logic_bench.sv"
RESET_BENCH = "benches/reset_bench.sv"
WORKERS = 4

REF_PERIOD_PS = 4000.0
WINDOW = 32              # reference cycles a frequency reading averages
LIMIT_PPM = 50.0
RECORD_COLUMNS = ["cycle", "t_ref_ps", "dco_cycles", "error_ps", "sat", "realign", "lock", "status", "ratio", "event"]
RATIO_WRITE = 1

# A trim range that can't give 3.0 ps: every word's step two thirds of the tt rings'.
WEAK_TRIM = {"tdc_step_first": 2.61, "tdc_step_middle": 2.04, "tdc_step_last": 0.021}
# Bands too slow for 6.0 GHz: band 0 at fine 0 runs at 4.69 GHz.
SLOW_BANDS = {"dco_scale": 0.45}

CASES = {
    "cold_14": {"ratio": 14},
    "cold_24": {"ratio": 24},
    "cold_28": {"ratio": 28},
    "change_14_to_28": {"ratio": 14, "action": "ratio", "value": 28},
    "change_28_to_14": {"ratio": 28, "action": "ratio", "value": 14},
    "trim_out_of_reach": {"ratio": 24, "expect_fail": True, "lock_limit": 3000, **WEAK_TRIM},
    "bands_too_slow": {"ratio": 24, "expect_fail": True, "lock_limit": 3000, **SLOW_BANDS},
    "wrap_one_ring": {"ratio": 24, "action": "jump", "jump_rings": -1, "relock_limit": 600},
    "reference_jump": {"ratio": 24, "action": "jump", "jump_ps": 1000},
    "refused_writes": {"ratio": 24, "action": "refuse", "value": 15, "second": 30},
}


class RecordError(ValueError):
    pass


# MEASUREMENT
def read_record(path):
    """Columns of a case's cycle record, every row complete and the time rising."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} was not written")
    lines = path.read_text().strip().split("\n")
    if lines[0].split() != RECORD_COLUMNS:
        raise RecordError(f"{path}: header {lines[0]!r} is not {' '.join(RECORD_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(RECORD_COLUMNS):
            raise RecordError(f"{path}:{number}: {len(words)} columns against {len(RECORD_COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable number in {line!r}") from None
    # the row before the first REF edge carries no reading
    rows = [row for row in rows if row[0] >= 1]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(RECORD_COLUMNS)}
    times = columns["t_ref_ps"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: REF edge times do not rise")
    return columns


def frequency_errors(times_ps, phases, ratios, window=WINDOW):
    """Error in ppm of the DCO frequency averaged over each window of reference cycles.

    phases are DCO cycles at each REF edge and ratios the ratio aimed at there. Entry k is the
    window that ends at edge k + window, judged against the ratio at its end.
    """
    count = len(times_ps)
    if not count == len(phases) == len(ratios):
        raise RecordError(f"{count} times, {len(phases)} phases and {len(ratios)} ratios")
    if count <= window:
        raise RecordError(f"{count} REF edges, no window of {window} cycles")
    errors = []
    for end in range(window, count):
        if ratios[end] <= 0:
            raise RecordError(f"no ratio at REF edge {end}")
        frequency = (phases[end] - phases[end - window]) / (times_ps[end] - times_ps[end - window])
        errors.append((frequency * REF_PERIOD_PS / ratios[end] - 1.0) * 1e6)
    return errors


def relock_cycles(errors, start, window=WINDOW, limit_ppm=LIMIT_PPM):
    """Cycles from REF edge start to the end of the window after which every window is within the limit.

    errors come from frequency_errors, so entry k ends at edge k + window. None when the last
    window is outside the limit.
    """
    if start < 0 or start >= len(errors) + window:
        raise RecordError(f"edge {start} is outside the record")
    settled = None
    for index in range(len(errors) - 1, -1, -1):
        end = index + window
        if end <= start or abs(errors[index]) > limit_ppm:
            break
        settled = end
    return None if settled is None else settled - start


# CASES
def plusargs(settings):
    return [f"+{key}" if value is True else f"+{key}={value}" for key, value in settings.items()]


def run_case(image, folder, name, settings):
    """Checks of one case as (passed, name, detail), and the figures it measured."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    with slots.slot(spice.NORMAL):
        done = subprocess.run(["vvp", "-n", str(image), *plusargs(settings)], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    checks, finished = [], False
    for line in done.stdout.splitlines():
        verdict, _, rest = line.partition(" ")
        if verdict in ("PASS", "FAIL"):
            check, _, detail = rest.partition(" ")
            checks.append((verdict == "PASS", check.rstrip(":"), detail.strip("() ")))
        finished |= line.strip() == "DONE"
    if done.returncode != 0 or not finished or not checks:
        checks.append((False, "finished", f"vvp exited {done.returncode} after {len(checks)} checks, see {folder / 'run.log'}"))
        return checks, {"crashed": True}

    figures = {}
    locked = any(passed and check == "lock_reached" for passed, check, _ in checks)
    if settings.get("expect_fail") or not locked:
        return checks, figures
    try:
        record = read_record(folder / "record.txt")
        errors = frequency_errors(record["t_ref_ps"], record["dco_cycles"], record["ratio"])
        final = errors[-1]
        checks.append((abs(final) <= LIMIT_PPM, "frequency_50ppm", f"{final:+.1f} ppm over the last {WINDOW} cycles"))
        if settings.get("action") == "ratio":
            writes = [index for index, code in enumerate(record["event"]) if code == RATIO_WRITE]
            if len(writes) < 2:
                raise RecordError("the ratio write is not in the record")
            cycles = relock_cycles(errors, writes[-1])
            checks.append((cycles is not None, "relock_50ppm",
                           f"{cycles} cycles after the write" if cycles is not None else "not within 50 ppm at the end"))
            if cycles is not None:
                figures[f"relock_{settings['ratio']}_to_{settings['value']}_cycles"] = cycles
    except RecordError as error:
        checks.append((False, "frequency_50ppm", f"not measured: {error}"))
    return checks, figures


def reset_test(image, folder):
    """Unknown output bits after reset, or None when the test did not run to its count."""
    folder = Path(folder) / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    with slots.slot(spice.NORMAL):
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = [line for line in done.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    if done.returncode != 0 or len(found) != 1:
        return None, done.stdout
    return int(found[0].split("=")[1]), done.stdout


# BUILD
def build(folder, top, bench, extra=()):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FileNotFoundError("rtl/ holds no SystemVerilog")
    image = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *sources, *(str(ROOT / path) for path in extra),
               str(ROOT / bench)]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (Path(folder) / f"{top}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog could not build {top}:\n{done.stdout}{done.stderr}")
    return image


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = build(folder, "logic_bench", BENCH, PLANT)
        reset_image = build(folder, "reset_bench", RESET_BENCH)
    except (OSError, RuntimeError) as error:
        print(error, file=sys.stderr)
        return 1

    with ThreadPoolExecutor(WORKERS) as pool:
        reset = pool.submit(reset_test, reset_image, folder)
        runs = {name: pool.submit(run_case, image, folder, name, settings) for name, settings in CASES.items()}
        results = {name: run.result() for name, run in runs.items()}
        unknowns, reset_log = reset.result()

    failures, failed, figures, crashed = 0, [], {}, []
    for name, (checks, found) in results.items():
        if found.pop("crashed", False):
            crashed.append(name)
        for passed, check, detail in checks:
            print(f"{name}: {'PASS' if passed else 'FAIL'} {check}" + (f" ({detail})" if detail else ""))
        missed = sum(not passed for passed, _, _ in checks)
        failures += missed
        if missed:
            failed.append(name)
        figures.update(found)
    if unknowns is None:
        print("reset test: FAIL, it did not report a count", file=sys.stderr)
        print(reset_log, file=sys.stderr)
    elif unknowns:
        print("reset test: " + "; ".join(line for line in reset_log.splitlines() if line.startswith("unknown")
                                         or line.endswith("unknown")))
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")

    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")

    # A case that did not run to its end is a failed simulation, not a listed miss.
    if crashed or unknowns is None:
        print(f"simulations that did not finish: {', '.join(crashed + ([] if unknowns is not None else ['reset']))}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
