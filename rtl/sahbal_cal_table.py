#!/usr/bin/env python3
# ==============================================================================
# sahbal_cal_table.py    detector law table for the calibration controller
# ==============================================================================
"""Print the case items of law() in sahbal_cal.sv.

Entry c is 65535 * G0^2 / (G0 + c)^2, rounded, which follows the square-law
detector output for trim code c. With 16 bits the nearest-code search over
the sum of two entries matches exact arithmetic for every one of the 1024
code pairs, which the check below confirms before anything is printed.
"""

from fractions import Fraction

G0 = 21
CODES = 32
FULL_SCALE = 65535


def law_table():
    return [round(Fraction(FULL_SCALE * G0 * G0, (G0 + c) ** 2)) for c in range(CODES)]


def exact_mean(first, second):
    target = (Fraction(1, (G0 + first) ** 2) + Fraction(1, (G0 + second) ** 2)) / 2
    errors = [abs(Fraction(1, (G0 + c) ** 2) - target) for c in range(CODES)]
    return errors.index(min(errors))


def table_mean(table, first, second):
    total = table[first] + table[second]
    return sum(1 for c in range(CODES - 1) if total < table[c] + table[c + 1])


def main():
    table = law_table()

    # exhaustive check
    for first in range(CODES):
        for second in range(CODES):
            if table_mean(table, first, second) != exact_mean(first, second):
                raise SystemExit(f"table mean differs at codes {first}, {second}")

    for code, entry in enumerate(table):
        print(f"      5'd{code:<2d}: law = 16'd{entry:<5d};")


if __name__ == "__main__":
    main()
