"""Self-test against single 2R faults: each fault is planted in the simulated netlist, and the BIST runs until
BIST_FAIL rises or the verdict is registered."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# every unit of the ladder by the nets at its two ends, of which an open cuts the second (FAULT_SET=all runs them
# all outside CI)
# the msb leg meets N7 through its series switch, at NL7. Its open unit is cut at NL7, because a unit left hanging
# on NL7 alone, near 0 V at the top of the ladder, took Newton about 25 iterations a time point (350 s at tt up to
# the first test clock, against 7 s hanging on L7, with the same verdict at the same instant).
EVERY_UNIT = {f"leg {j}": (f"N{j}", f"L{j}") if j < 7 else ("L7", "NL7") for j in range(8)}
EVERY_UNIT |= {"terminator": ("N0", "LT")} | {
    f"half {half} of branch {j}-{j - 1}": (f"N{j}", f"M{half.upper()}{j}") for j in range(7, 0, -1) for half in "ab"}

UNITS = ("leg 7", "leg 4", "leg 0", "terminator", "half a of branch 7-6", "half b of branch 1-0")
CAMPAIGN = [(unit, kind) for kind in ("open", "half") for unit in UNITS] + [
    ("leg 7", "ten"), ("half a of branch 7-6", "ten")]
FIGURES = {"open": "open_flagged_pct", "half": "half_flagged_pct", "ten": "ten_flagged_pct"}


# spice suffixes that a unit's length may carry, in the schematic (193u) or as extracted (0.193m)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class FaultError(Exception):
    pass


def subcircuit_span(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise FaultError(f"the netlist has no subcircuit {name}")
    return match.span()


def joined_lines(text):
    """Lines with their + continuations joined, each with its span in the text."""
    for match in re.finditer(r"(?m)^[^\n]*(?:\n\+[^\n]*)*", text):
        yield match.group(0).replace("\n+", " "), match.span()


def is_resistor(words):
    plain = [word for word in words if "=" not in word]
    return words[0][0] in "Rr" or words[0][0] in "Xx" and plain[-1].lower() == "rppd"


def unit_line(text, nets):
    """The one resistor of the ladder whose first two nodes are the unit's nets, in either order."""
    start, stop = subcircuit_span(text, "r2r_ladder")
    wanted = {net.lower() for net in nets}
    found = [(line, start + begin, start + end) for line, (begin, end) in joined_lines(text[start:stop])
             if len(words := line.split()) >= 3 and is_resistor(words) and {words[1].lower(), words[2].lower()} == wanted]
    if len(found) != 1:
        raise FaultError(f"expected one unit between {' and '.join(nets)}, found {len(found)}")
    return found[0]


def plant(text, unit, kind):
    """The netlist with one fault: the unit open, at half value (a twin in parallel) or 10% low (nine units' worth in parallel)."""
    nets = EVERY_UNIT[unit]
    line, begin, end = unit_line(text, nets)
    words = line.split()
    if kind == "open":
        far = 2 if words[2].lower() == nets[1].lower() else 1
        words[far] = "fault_open"
        changed = " ".join(words)
    elif kind == "half":
        changed = line + "\n" + " ".join([words[0] + "_fault"] + words[1:])
    elif kind == "ten":
        length = re.search(r"(?i)\bl\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)(?=\s|$)", line)
        if not length or length[2].lower() not in SCALE:
            raise FaultError(f"no length in '{line}'")
        metres = 9 * float(length[1]) * SCALE[length[2].lower()]
        longer = line[:length.start()] + f"l={metres * 1e6:.6g}u" + line[length.end():]
        changed = line + "\n" + " ".join([longer.split()[0] + "_fault"] + longer.split()[1:])
    else:
        raise FaultError(f"unknown fault kind {kind}")
    return text[:begin] + changed + text[end:]


def bench_body(bench=ROOT / "benches" / "bist.sp"):
    """The fault-free BIST bench, its .control section replaced by one that keeps its settings and tran line and stops
    at BIST_FAIL or the verdict."""
    deck = Path(bench).read_text()
    top = (ROOT / "circuits" / "cosmatch.spice").read_text()
    top = "\n".join(line for line in top.split("\n") if not line.lower().startswith(".include"))
    lines = []
    for line in deck.split("\n")[1:]:
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include and include[1].endswith("cosmatch.spice"):
            lines.append(top)
        elif include and include[1].endswith("cosmatch_logic.spice"):
            # ngspice lowers the case of sim_args, so the logic is reached through a link in the run folder
            logic = (ROOT / "rtl" / "cosmatch_logic.spice").read_text()
            lines.append(logic.replace("$ROOT/build/rtl/cosmatch_logic.vvp", "./cosmatch_logic.vvp"))
        elif include:
            lines.append(f".include {(ROOT / 'benches' / include[1]).resolve()}")
        elif line.lower().startswith(".control"):
            break
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    control = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc", deck)
    transient = re.search(r"(?m)^tran\s.*$", control[1]) if control else None
    if not transient:
        raise FaultError("the self-test bench has no tran line")
    # the bench's simulator settings (set lines) go with its tran line, so both runs step alike
    settings = re.findall(r"(?m)^set\s.*$", control[1][:transient.start()])
    lines += [".control", *settings, "stop when v(bist_fail) > 0.6", "stop when v(bist_done) > 0.6", transient[0],
              "let last = length(time) - 1", "let fail_v = v(bist_fail)[last]", "let done_v = v(bist_done)[last]",
              "print fail_v done_v", "rusage time", ".endc", ".end"]
    return "\n".join(lines)


def run_fault(folder, header, netlist, unit, kind):
    link = folder / "cosmatch_logic.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "rtl" / "cosmatch_logic.vvp")
    name = f"{kind}_{re.sub(r'[^a-z0-9]+', '_', unit)}"
    (folder / f"{name}.cells.spice").write_text(plant(netlist, unit, kind))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* fault {kind} on {unit}\n.include {header}\n.include {name}.cells.spice\n{bench_body()}\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    try:
        return unit, kind, verdict(log.read_text(errors="replace"), done.returncode)
    except FaultError as error:
        raise FaultError(f"{kind} on {unit}: {error}; see {log}") from None


def verdict(text, returncode):
    """Whether the self-test flagged the fault: BIST_FAIL high (the run stops as a flag passes 0.6 V)."""
    failed = re.search(r"(?m)^fail_v\s*=\s*([-+.0-9eE]+)\s*$", text)
    finished = re.search(r"(?m)^done_v\s*=\s*([-+.0-9eE]+)\s*$", text)
    trouble = re.search(r"(?im)^.*(unable to open|mismatched|^error|timestep too small|simulation\(s\) aborted).*$", text)
    if trouble:
        raise FaultError(f"ngspice: {trouble[0].strip()}")
    if returncode != 0 or not failed or not finished:
        raise FaultError(f"the simulation gave no verdict (exit {returncode})")
    flagged = float(failed[1]) > 0.5
    if not flagged and float(finished[1]) < 0.5:
        raise FaultError("the run ended with neither BIST_FAIL nor BIST_DONE")
    return flagged


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    workers = int(os.environ.get("FAULT_WORKERS", "2"))
    campaign = CAMPAIGN
    if os.environ.get("FAULT_SET") == "all":
        campaign = [(unit, kind) for kind in FIGURES for unit in EVERY_UNIT]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda fault: run_fault(folder, header, netlist, *fault), campaign))
    for unit, kind, flagged in results:
        print(f"{kind} on {unit}: {'flagged' if flagged else 'NOT flagged'}")
    for kind, figure in FIGURES.items():
        outcomes = [flagged for _, each, flagged in results if each == kind]
        print(f"{figure} = {100.0 * sum(outcomes) / len(outcomes):g}")


if __name__ == "__main__":
    try:
        main()
    except (FaultError, KeyError, OSError) as error:
        print(f"bist_faults: {error}", file=sys.stderr)
        sys.exit(1)
