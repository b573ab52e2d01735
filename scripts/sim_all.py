#!/usr/bin/env python3
"""usage: sim_all.py CONFIG CORNER BENCH..."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed)\b")


def table_rows(folder):
    table = folder / "spec" / "table.md"
    if not table.exists():
        return None, []
    lines = table.read_text().splitlines()
    return lines[:2], [line for line in lines[2:] if line.startswith("|")]


def main(config, corner, benches):
    # every bench in one call, one ngspice run a core
    folder = Path("build/signoff") / f"{Path(config).stem}.sim"
    cores = len(os.sched_getaffinity(0))
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(cores), "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output, end="", flush=True)

    # signoff prints its row lines in the order of its table, which marks stretch rows
    header, rows = table_rows(folder)
    judged = [match for match in map(ROW.match, output.splitlines()) if match]
    if len(judged) != len(rows):
        print(f"signoff printed {len(judged)} rows and its table holds {len(rows)}; the table is not shown")
        return 1
    missed = [match[1] for match, row in zip(judged, rows) if match[2] == "missed" and "(stretch)" not in row]

    print()
    if header:
        # the first cell is the row's description, which may hold escaped pipes
        cells = [re.split(r"(?<!\\)\|", row, maxsplit=2)[2] for row in rows]
        print("\n".join(header + ["| " + match[1] + " |" + rest for match, rest in zip(judged, cells)]))
    print()
    if missed:
        print("missed rows at " + corner + ": " + ", ".join(missed))
    if done.returncode and not missed:
        print(f"signoff sim exit {done.returncode}")
    return 1 if missed or done.returncode else 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
