"""Mean current of both supplies over whole frames, each range."""

import sys

import figures


def compute(folder):
    return figures.supply_figures(folder)


if __name__ == "__main__":
    sys.exit(figures.run_post(compute))
