"""Delay of the 63-unit path, fine range, for the mismatch spread."""

import sys

import figures


def compute(folder):
    return figures.path63_figures(figures.read_log(folder))


if __name__ == "__main__":
    sys.exit(figures.run_post(compute))
