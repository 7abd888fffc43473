"""Block measurements that several benches take at one corner, run once in a sign-off run.

Under `signoff run` every bench starts at once, and the dco, divider, tdc, loop and model benches each
need some of the same block measurements: the DCO bands and fit, the divider's figures, the TDC's trim
and calibration. The first bench to ask runs the measurement in its own folder, and the others wait on
the same lock and read its result. The results lie beside the benches' folders, under the run's own
build folder, which signoff empties at the start of every run. Their key holds the corner and a hash of
the model header, of the measured cells' subcircuits as the asking bench's own netlist holds them, and
of every source the measurements read, so a result is never read by a bench whose circuit or sources
differ. Every bench that asks reads its own netlist for the key, as signoff requires of a bench whose
figures it takes. A bench run outside signoff (no SIGNOFF_DIR) measures for itself.
"""

import fcntl
import hashlib
import os
import pickle
from pathlib import Path

from rasvel import spice
from rasvel.netlist import subcircuits

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("spice", "benches", "rasvel", "va", "model")


def _key(cells):
    digest = hashlib.sha256()
    header, netlist = spice.signoff_files()
    digest.update(header.read_bytes())
    found = subcircuits(netlist.read_text())
    for cell in sorted(cells):
        if cell not in found:
            raise spice.SimulationError(f"{cell} is not in the bench's netlist {netlist}")
        digest.update(f"{cell}:".encode() + "\n".join(" ".join(words) for words in found[cell]).encode() + b"\0")
    for name in sorted(key for key in os.environ if key.startswith("SIGNOFF_") and key != "SIGNOFF_DIR"
                       and key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
        digest.update(f"{name}={os.environ[name]}\n".encode())
    for top in SOURCES:
        for path in sorted((ROOT / top).rglob("*")):
            if path.is_file() and path.suffix in (".sp", ".py", ".va", ".sv"):
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return f"{spice.corner()['name']}-{digest.hexdigest()[:16]}"


def folder(cells):
    """The folder of this run's shared results at this corner for these cells, or None outside a sign-off run."""
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        return None
    return Path(base).resolve().parent.parent / "shared" / _key(cells)


def once(name, cells, compute):
    """compute() run by the first bench of this sign-off run that asks, and read back by the others.

    cells names the subcircuits that the measurement simulates, which the asking bench's netlist
    must hold.

    The measurement runs at normal slot priority at least, whichever bench asks first, because the
    loop bench waits for it at the start of the sign-off's longest chain. A compute that raises leaves
    no result, and the next bench that asks runs it again.
    """
    where = folder(cells)
    if where is None:
        return compute()
    where.mkdir(parents=True, exist_ok=True)
    result = where / f"{name}.pickle"
    with open(where / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return pickle.loads(result.read_bytes())
        before = spice.get_priority()
        spice.set_priority(max(before, spice.NORMAL))
        try:
            value = compute()
        finally:
            spice.set_priority(before)
        partial = result.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(value))
        partial.replace(result)
        (where / f"{name}.by").write_text(f"{os.environ.get('SIGNOFF_DIR')}\n")
        return value
