"""KLayout LVS of a drawn cell"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

TIMEOUT = 1200
DEVICE_ELEMENT = {
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "rppd": "R",
    "rhigh": "R",
    "rsil": "R",
    "cap_cmim": "C",
}


class LvsError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if line.startswith("+"):
            if not lines:
                raise LvsError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def inline(path, seen=()):
    """Schematic text with every .include replaced by the file it names."""
    if path in seen:
        raise LvsError(f"{path} includes itself")
    if not path.is_file():
        raise LvsError(f"missing {path}")
    out = []
    for raw in path.read_text().splitlines():
        fields = raw.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise LvsError(f"{path}: cannot read '{raw.strip()}'")
            out.append(inline((path.parent / fields[1].strip("'\"")).resolve(), seen + (path,)))
        else:
            out.append(raw)
    return "\n".join(out)


def convert(text):
    lines = logical_lines(text)
    subcircuits = {line.split()[1].lower() for _, line in lines if line.lower().startswith(".subckt ")}
    out = []
    dropped = 0
    for number, line in lines:
        fields = line.split()
        head = fields[0].lower()

        # keep hierarchy lines
        if head in (".subckt", ".ends", ".end"):
            out.append(line)
            continue

        # drop estimated wire loads
        if head.startswith("c"):
            dropped += 1
            continue

        # turn kit devices into primitive elements
        # The deck reads an X line of a kit device as a call of an empty subcircuit and reports
        # a mismatch, so each becomes an M or R line with its nodes and parameters unchanged.
        if head.startswith("x"):
            positional = [f for f in fields if "=" not in f]
            model = positional[-1].lower()
            if model in DEVICE_ELEMENT:
                out.append(DEVICE_ELEMENT[model] + line[1:])
                continue
            if model in subcircuits:
                out.append(line)
                continue
            raise LvsError(f"line {number}: unknown model {positional[-1]}")

        raise LvsError(f"line {number}: unsupported line '{line}'")

    if not any(line.lower().startswith(".subckt ") for line in out):
        raise LvsError("no .subckt in the schematic")
    return "\n".join(out) + "\n", dropped


def run_deck(deck, gds, netlist, cell, run_dir):
    command = [os.environ["PYTHON_EXE"], str(deck),
               f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
               "--run_mode=deep", f"--run_dir={run_dir}"]
    log = run_dir.parent / "deck.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            # The deck starts klayout through a shell, so the whole group must go.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"deck timed out after {TIMEOUT} s, see {log}")
    if code != 0:
        errors = [line.strip() for line in log.read_text().splitlines() if line.startswith("ERROR:")]
        for line in errors[:3]:
            print(f"  {line}")
        raise LvsError(f"deck exited with {code}, see {log}")


def verdict(run_dir, gds):
    log = run_dir / f"{gds.stem}.log"
    if not log.is_file():
        raise LvsError(f"no deck log {log}")
    text = log.read_text()
    if "Congratulations! Netlists match." in text:
        return True
    if "ERROR : Netlists don't match" in text:
        return False
    raise LvsError(f"no verdict in {log}")


# report reader
# The report is read as text, because the klayout module (0.30.8) corrupted its heap at exit
# after walking the cross-reference of a read report.
TOKEN = re.compile(r"'(?:\\.|[^'\\])*'|\"(?:\\.|[^\"\\])*\"|[()]|[^\s(),]+")
STATUS = {"1": "match", "W": "match with warning", "0": "mismatch", "X": "no match", "S": "skipped"}
KINDS = {"P": "pins", "N": "nets", "D": "devices", "X": "subcircuits"}


def tree(text):
    tokens = list(TOKEN.finditer(text))
    position = 0

    def group(top):
        nonlocal position
        items = []
        while position < len(tokens):
            match = tokens[position]
            position += 1
            token = match.group()
            if token == ")":
                if top:
                    raise LvsError("unbalanced report")
                return items
            if token == "(":
                items.append(group(False) or None)
            elif position < len(tokens) and tokens[position].group() == "(" \
                    and tokens[position].start() == match.end():
                position += 1
                items.append((token, group(False)))
            elif token[0] in "'\"":
                items.append(re.sub(r"\\(.)", r"\1", token[1:-1]))
            else:
                items.append(token)
        if not top:
            raise LvsError("report ends inside a group")
        return items

    return group(True)


def circuits(section):
    return {fields[0]: fields[1:] for key, fields in nodes(section) if key == "X"}


def nodes(items):
    return [item for item in items if isinstance(item, tuple)]


def labels(children, unit):
    found = {}
    for key, fields in nodes(children):
        if key not in KINDS or not fields or not isinstance(fields[0], str):
            continue
        name = next((f[1][0] for f in nodes(fields) if f[0] == "I"), f"${fields[0]}")
        where = next((f[1] for f in nodes(fields) if f[0] == "Y"), None)
        if where and len(where) == 2:
            name += " at ({:.2f}, {:.2f}) um".format(*(float(v) * unit for v in where))
        found[key, fields[0]] = name
    return found


def summary(report):
    text = report.read_text()
    if not text.startswith("#%lvsdb-klayout"):
        raise LvsError(f"{report} is not an LVS database")
    sections = dict(nodes(tree(text)))
    if not {"J", "H", "Z"} <= sections.keys():
        raise LvsError(f"{report} lacks a netlist or the cross-reference")
    unit = float(next((f[1][0] for f in nodes(sections["J"]) if f[0] == "U"), 1.0))
    layouts, schematics = circuits(sections["J"]), circuits(sections["H"])
    pairs = [fields for key, fields in nodes(sections["Z"]) if key == "X"]
    if not pairs:
        raise LvsError(f"no circuit pair in {report}")

    return sum(compare_pair(fields, layouts, schematics, unit) for fields in pairs)


def compare_pair(fields, layouts, schematics, unit):
    status = next((f for f in fields[2:] if f in STATUS), "?")
    names = [field or "(none)" for field in fields[:2]]
    print(f"  circuit {names[0]} / {names[1]}: {STATUS.get(status, 'unknown')}")
    layout = labels(layouts.get(fields[0], []), unit)
    schematic = labels(schematics.get(fields[1], []), 1.0)
    problems = status not in ("1", "W")

    # print the comparer's messages
    for key, children in nodes(fields[2:]):
        if key == "L":
            for entry in children:
                print("    " + " ".join(p if isinstance(p, str) else " ".join(p[1]) for p in entry[1]))

    # count the pairs by kind
    counts = {}
    odd = []
    for key, children in nodes(fields[2:]):
        for kind, item in (nodes(children) if key == "Z" else []):
            first, second = (item + [None, None])[:2]
            state = item[2] if len(item) > 2 else "?"
            count = counts.setdefault(KINDS.get(kind, kind), [0, 0])
            count[0] += state == "1"
            count[1] += 1
            problems += state not in ("1", "W")
            if state != "1":
                odd.append(f"{KINDS.get(kind, kind)[:-1]} {layout.get((kind, first), '-')}"
                           f" / {schematic.get((kind, second), '-')}: {STATUS.get(state, 'unknown')}")
    if counts:
        print("    " + ", ".join(f"{kind} {n[0]} of {n[1]} matched" for kind, n in counts.items()))
    for line in odd[:20]:
        print("    " + line)
    if len(odd) > 20:
        print(f"    and {len(odd) - 20} more")
    return problems


def main():
    parser = argparse.ArgumentParser(description="KLayout LVS of a drawn cell")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/core.gds"))
    parser.add_argument("--schematic", type=Path, default=Path("design/core.spice"))
    parser.add_argument("--cell", default="core")
    parser.add_argument("--out", type=Path, default=Path("build/lvs"))
    args = parser.parse_args()

    try:
        # check inputs
        for name in ("PDK_ROOT", "PYTHON_EXE"):
            if not os.environ.get(name):
                raise LvsError(f"{name} is not set")
        deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
        for path in (deck, args.gds, args.schematic):
            if not path.is_file():
                raise LvsError(f"missing {path}")

        # write the deck's copy of the schematic
        print(f"lvs: converting {args.schematic}")
        text, dropped = convert(inline(args.schematic.resolve()))
        if dropped:
            print(f"lvs: dropped {dropped} C lines (estimated wire loads)")
        args.out.mkdir(parents=True, exist_ok=True)
        netlist = args.out / f"{args.cell}.spice"
        netlist.write_text(text)

        # run the deck in a clean folder
        run_dir = args.out / "deck"
        shutil.rmtree(run_dir, ignore_errors=True)
        print(f"lvs: running the kit deck on {args.gds} cell {args.cell}")
        run_deck(deck, args.gds.resolve(), netlist.resolve(), args.cell, run_dir.resolve())

        # read the result
        match = verdict(run_dir, args.gds)
        report = run_dir / f"{args.gds.stem}.lvsdb"
        if not report.is_file():
            raise LvsError(f"no report {report}")
        problems = summary(report)
    except (LvsError, OSError) as error:
        print(f"lvs: FAIL, {error}")
        return 1

    if match and problems == 0:
        print(f"lvs: MATCH, report {report}")
        return 0
    print(f"lvs: MISMATCH, report {report}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
