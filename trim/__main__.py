"""Command line of the trim procedure for the test floor.

    python3 -m trim slope READINGS.csv
        READINGS.csv: a header with 'temp_c' and two current columns (A), one row a temperature
        (-40, 27, 105 C); prints the slope code.
    python3 -m trim level --reader "COMMAND"
        COMMAND is run with the LEVEL code as its last argument while the part is in test mode 1x;
        it prints the output current on ITEST in amperes. Prints the level code.
    python3 -m trim level --table LEVEL.csv
        The same from a table of readings already taken: header 'level,i_out_a'.

Any refusal prints 'trim: error: ...' and exits with status 2.
"""

import argparse
import csv
import shlex
import subprocess
import sys

from . import procedure as p


def _reader_command(command):
    def read(code):
        done = subprocess.run([*shlex.split(command), str(code)], capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            raise p.TrimError(f"the reader failed at LEVEL={code}: {done.stderr.strip() or done.returncode}")
        words = done.stdout.split()
        return words[-1] if words else None
    return read


def _reader_table(path):
    table = {}
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(cell.strip() for cell in row)]
    if not rows or [c.strip().lower() for c in rows[0]] != ["level", "i_out_a"]:
        raise p.TrimError(f"garbled header in {path}: expected 'level,i_out_a'")
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise p.TrimError(f"garbled reading on line {line} of {path}")
        try:
            code = int(row[0])
        except ValueError:
            raise p.TrimError(f"garbled level code {row[0]!r} on line {line} of {path}") from None
        if code in table:
            raise p.TrimError(f"duplicated reading at LEVEL={code} in {path}")
        table[code] = row[1]
    return table.get


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Durac trim procedure")
    sub = parser.add_subparsers(dest="step", required=True)
    slope = sub.add_parser("slope", help="steps 1 and 2: the slope code from I_PTAT and I_CTAT readings")
    slope.add_argument("readings")
    level = sub.add_parser("level", help="step 3: the level code from output readings on ITEST")
    source = level.add_mutually_exclusive_group(required=True)
    source.add_argument("--reader")
    source.add_argument("--table")
    args = parser.parse_args(argv)
    try:
        if args.step == "slope":
            try:
                with open(args.readings, newline="") as handle:
                    text = handle.read()
            except OSError as error:
                raise p.TrimError(f"missing readings: {error}") from None
            result = p.slope_code(p.check_readings(p.parse_csv(text)))
            print(f"slope_code = {result.code}")
            print(f"k_best = {result.k_best:.5f}")
            print(f"predicted_dev_pct = {result.predicted_dev * 100:.4f}")
        else:
            reader = _reader_command(args.reader) if args.reader else _reader_table(args.table)
            result = p.level_code(reader)
            print(f"level_code = {result.code}")
            print(f"first_reading_ua = {result.first_reading_a * 1e6:.5f}")
            print(f"kept_error_pct = {result.error * 100:+.4f}")
    except p.TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
