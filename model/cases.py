#!/usr/bin/env python3
# ==============================================================================
# cases.py    the model's comparator answers for the controller bench
# ==============================================================================
# One line for each case: the corner, the case's name, the comparator's answer
# at every code in pass 1 and in pass 2 (bit n for code n, in hex), and the
# pass codes, final code and clock cycles that the model expects.

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sahbal_model as model  # noqa: E402

FIRST_DRAWS = 8
CLIPPED_CASES = 2
OFFSET_MULTIPLES = range(4, 41)
BALANCE_GRID_DB = [step / 20 for step in range(-40, 41)]
OFFSET_GRID = [sign * step / 10 for step in range(0, 81) for sign in (1, -1)]


def word(answers):
    return sum(1 << code for code, answer in enumerate(answers) if answer)


def is_adjacent(first, second):
    """Passes one code apart: their product (86 + 2 first)(86 + 2 second) lies one below the square
    (85 + 2 c)^2 of a rounding threshold, the closest that the controller's mean ever meets."""
    return abs(first - second) == 1


def case(circuit, draw):
    first_answers, second_answers = model.decisions(circuit, draw)
    result = model.calibrate(circuit, draw)
    return word(first_answers), word(second_answers), result


def corner_cases(circuit, spread, corner):
    """The first draws, draws whose passes clip, and a draw whose passes lie one code apart."""
    draws = model.draws(spread, model.DRAWS, numpy.random.default_rng(model.DRAW_SEED))
    chosen = [(f"draw{number}", draw) for number, draw in enumerate(draws[:FIRST_DRAWS])]

    clipped = [(number, draw) for number, draw in enumerate(draws) if model.calibrate(circuit, draw).clipped]
    chosen += [(f"draw{number}", draw) for number, draw in clipped[:CLIPPED_CASES]]

    # where no draw clips, the offset is raised in sigmas until a pass does, each way
    if len(clipped) < CLIPPED_CASES:
        for sign in (1, -1):
            for multiple in OFFSET_MULTIPLES:
                draw = model.Draw(offset_v=spread.offset_mean_v + sign * multiple * spread.offset_sigma_v)
                if model.calibrate(circuit, draw).clipped:
                    chosen.append((f"offset{'+' if sign > 0 else '-'}{multiple}sigma", draw))
                    break
            else:
                raise model.ModelError(f"{corner}: no offset up to {OFFSET_MULTIPLES[-1]} sigma clips a pass")

    adjacent = next(((balance, sigmas) for sigmas in OFFSET_GRID for balance in BALANCE_GRID_DB
                     if is_adjacent(*passes(circuit, spread, balance, sigmas))), None)
    if adjacent is None:
        raise model.ModelError(f"{corner}: no draw on the grid gives passes one code apart")
    chosen.append(("adjacent", model.Draw(balance_offset_db=adjacent[0],
                                          offset_v=spread.offset_mean_v + adjacent[1] * spread.offset_sigma_v)))
    return chosen


def passes(circuit, spread, balance_db, sigmas):
    result = model.calibrate(circuit, model.Draw(balance_offset_db=balance_db,
                                                 offset_v=spread.offset_mean_v + sigmas * spread.offset_sigma_v))
    return result.first, result.second


def lines(parameter_paths):
    out = []
    for path in parameter_paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise model.ModelError(f"cannot read {path}: {error}") from None
        circuit, spread, corner = model.from_json(text)
        for name, draw in corner_cases(circuit, spread, corner):
            first_word, second_word, result = case(circuit, draw)
            out.append(f"{corner} {name} {first_word:016x} {second_word:016x} "
                       f"{result.first} {result.second} {result.code} {model.DONE_CYCLES}")
    return out


def main():
    parser = argparse.ArgumentParser(description="controller bench cases from the model")
    parser.add_argument("parameters", nargs="+", help="parameter files that model/bench.py wrote")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        text = "\n".join(lines(arguments.parameters)) + "\n"
    except model.ModelError as error:
        print(f"Error: {error}")
        raise SystemExit(1) from None
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
