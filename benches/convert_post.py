"""Worst code error of the whole converter against each range's fitted line."""

import sys

import figures


def note(line):
    print(line, file=sys.stderr)


def compute(folder):
    return figures.convert_figures(figures.read_log(folder), note=note)


if __name__ == "__main__":
    sys.exit(figures.run_post(compute))
