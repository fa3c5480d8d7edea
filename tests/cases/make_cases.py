#!/usr/bin/env python3
# Test input files

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ripple  # noqa: E402
import wakeup  # noqa: E402

# Print 9 digits as ngspice wrdata does
DIGITS = 8
GAIN_STEP = 2e-6
GAIN_CUT = ripple.SETTLE + 10.5 * ripple.HALF
WAKEUP_CUT = 430e-6
GARBLED_ROW = 300


def progress(message):
    print(f"make_cases: {message}", file=sys.stderr, flush=True)


def table(columns, header):
    return ripple.table_text(columns, header, DIGITS)


def cut(columns, header, end):
    kept = columns[0] < end
    return table([column[kept] for column in columns], header)


def drop_column(columns, header, index):
    names = header.split()
    return table(columns[:index] + columns[index + 1:], " ".join(names[:index] + names[index + 1:]))


def garble(text, row):
    """Turn the last value of a data row into a non-number."""
    lines = text.splitlines()
    head, last = lines[row].rsplit(" ", 1)
    lines[row] = f"{head} {last.replace('e', 'x')}"
    return "\n".join(lines) + "\n"


def gain_cases():
    header = ripple.HEADER
    positive = ripple.ripple(ripple.alternating(16), step=GAIN_STEP)
    negative = ripple.ripple(ripple.alternating(16), current=-ripple.CURRENT, step=GAIN_STEP)
    low_first = ripple.ripple(ripple.alternating(16, high_first=False), step=GAIN_STEP)
    return {
        "gain_ripple_pos.dat": table(positive, header),
        "gain_ripple_neg.dat": table(negative, header),
        "gain_ripple_low_first.dat": table(low_first, header),
        "gain_truncated.dat": cut(positive, header, GAIN_CUT),
        "gain_garbled.dat": garble(table(positive, header), GARBLED_ROW),
        "gain_missing_column.dat": drop_column(positive, header, 2),
        "gain_empty.dat": "",
    }


def wakeup_cases():
    header = wakeup.HEADER
    positive = wakeup.wakeup()
    negative = wakeup.wakeup(current=-wakeup.CURRENT, request=99.5e-6)
    return {
        "wakeup_settle_pos.dat": table(positive, header),
        "wakeup_settle_neg.dat": table(negative, header),
        "wakeup_late_glitch.dat": table(wakeup.wakeup(late_edge=300e-6), header),
        "wakeup_never_settled.dat": table(wakeup.wakeup(tau=80e-6), header),
        "wakeup_truncated.dat": cut(positive, header, WAKEUP_CUT),
        "wakeup_garbled.dat": garble(table(positive, header), GARBLED_ROW),
        "wakeup_missing_column.dat": drop_column(positive, header, 2),
        "wakeup_empty.dat": "",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the measurement scripts' test inputs.")
    parser.add_argument("--out", default=str(HERE), metavar="DIR",
                        help="folder to write into (default the folder of this script)")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Write every case
    cases = {**gain_cases(), **wakeup_cases()}
    for name, text in cases.items():
        path = folder / name
        path.write_text(text, encoding="ascii", newline="\n")
        progress(f"wrote {path}, {len(text) / 1000:.1f} kB")
    progress(f"{len(cases)} files in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
