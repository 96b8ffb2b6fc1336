import os
import pathlib
import re
import subprocess
import sys

START_TEMP = 27.0
FAILED = [
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"Transient op started"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"doAnalyses:"),
    re.compile(r"Timestep too small", re.IGNORECASE),
]


def split_deck(text, root):
    """Title, circuit lines and control block of a deck, with its includes made absolute."""
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    circuit, control, inside = [], [], False
    for line in body:
        lowered = line.strip().lower()
        if lowered == ".control":
            inside = True
        if inside:
            control.append(line)
        elif lowered != ".end":
            match = re.match(r"^\.include\s+(\S+)", line.strip(), re.IGNORECASE)
            path = match.group(1).strip("\"'") if match else None
            if path and not os.path.isabs(path):
                line = f".include {root / path}"
            circuit.append(line)
        if lowered == ".endc":
            inside = False
    return title, circuit, control


def run(deck, folder, log_name):
    log = folder / log_name
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    failures = [line for line in output.splitlines() if any(pattern.search(line) for pattern in FAILED)]
    if done.returncode != 0:
        failures.append(f"ngspice exited with {done.returncode}")
    return output, failures


def includes(header=None, netlist=None):
    """The corner's header and the cells, as .include lines.

    The header and netlist default to those that signoff names in the environment. The netlist
    holds the board's TDC loads too, the kit's inverter extracted from its layout, because every
    bench lists it among its cells.
    """
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    return [f".include {header}", f".include {netlist}"]


def seed(folder, title, include_lines, circuit, temp):
    """Run the temperature continuation of a circuit and write its end point as nodesets."""

    # CONTINUATION
    # The whole channel's own operating point fails at ss_cold, while a DC sweep of the temperature
    # from 27 C reaches it point by point. The sweep's last point seeds Newton through nodesets, and
    # every analysis of the deck still solves its own operating point.
    if temp == START_TEMP:
        analysis = "op"
    else:
        step = -1.0 if temp < START_TEMP else 1.0
        analysis = f"dc temp {START_TEMP:g} {temp:g} {step:g}"
    sweep = folder / "continuation.sp"
    sweep.write_text("\n".join([
        title, *include_lines, *circuit, ".control", analysis, "wrnodev continuation.ic", ".endc", ".end", ""]))
    _, failures = run(sweep, folder, "continuation.log")
    solution = folder / "continuation.ic"
    if failures or not solution.exists():
        print("\n".join(failures), file=sys.stderr)
        raise SystemExit(f"continuation from {START_TEMP:g} C to {temp:g} C failed, see continuation.log")

    # NODESETS
    nodesets = [re.sub(r"^\.ic\b", ".nodeset", line) for line in solution.read_text().splitlines()
                if line.startswith(".ic ")]
    if not nodesets:
        raise SystemExit("the continuation wrote no node voltages")
    path = folder / "nodeset.spice"
    path.write_text("\n".join(nodesets) + "\n")
    return path


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: continuation.py DECK [POST COMMAND]")
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    title, circuit, control = split_deck((root / sys.argv[1]).read_text(), root)
    lines = includes()
    nodeset = seed(folder, title, lines, circuit, temp)

    # BENCH
    deck = folder / "run.sp"
    deck.write_text("\n".join([
        title, *lines, f".include {nodeset.name}", *circuit, *control, ".end", ""]))
    output, failures = run(deck, folder, "run.log")
    sys.stdout.write(output)
    if failures:
        print("\n".join(failures), file=sys.stderr)
        raise SystemExit("the bench failed, see run.log")

    # POST
    if len(sys.argv) > 2:
        done = subprocess.run(sys.argv[2:], cwd=root, capture_output=True, text=True)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            raise SystemExit(f"{' '.join(sys.argv[2:])} exited with {done.returncode}")


if __name__ == "__main__":
    main()
