"""LSB of both ranges from the lines of the lsb bench's 63-unit path."""

import sys

import figures


def compute(folder):
    return figures.lsb_figures(figures.read_log(folder))


if __name__ == "__main__":
    sys.exit(figures.run_post(compute))
