"""Device counts of SPICE subcircuits, for the benches' budgets."""

import re


def subcircuits(text):
    """{name: lines} of every .subckt in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif keyword.startswith(".ends"):
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def device_count(text, top, known=None):
    """Transistors (N devices) in subcircuit top and everything it instantiates."""
    known = subcircuits(text) if known is None else known
    top = top.lower()
    if top not in known:
        raise ValueError(f"no subcircuit {top} in the netlist")
    count = 0
    for words in known[top]:
        first = words[0][0].lower()
        if first == "n":
            count += 1
        elif first == "x":
            target = next(word for word in reversed(words) if "=" not in word)
            count += device_count(text, target, known)
    return count
