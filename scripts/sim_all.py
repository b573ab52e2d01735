#!/usr/bin/env python3
"""usage: sim_all.py CONFIG CORNER BENCH..."""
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
    name = Path(config).stem
    header, rows, missed, broken = None, [], [], []
    for bench in benches:
        done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], capture_output=True, text=True)
        output = done.stdout + done.stderr
        print(output, end="", flush=True)

        bench_header, bench_rows = table_rows(Path("build/signoff") / f"{name}.sim.{bench}")
        header = header or bench_header

        # the table lists the rows in the order that signoff printed them, and marks stretch rows
        judged = [match for match in map(ROW.match, output.splitlines()) if match]
        for match, row in zip(judged, bench_rows):
            rows.append("| " + match[1] + " |" + row.split("|", 2)[2])
            if match[2] == "missed" and "(stretch)" not in row:
                missed.append(f"{match[1]} ({bench})")
        if done.returncode and not any(m.endswith(f"({bench})") for m in missed):
            broken.append(f"{bench} (signoff sim exit {done.returncode})")

    print()
    if header:
        print("\n".join(header + rows))
    print()
    if missed:
        print("missed rows at " + corner + ": " + ", ".join(missed))
    if broken:
        print("benches that did not run: " + ", ".join(broken))
    return 1 if missed or broken else 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
