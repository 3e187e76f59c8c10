"""SQNR, third harmonic and half-band noise of the tone8 deck's bits, eight paths at OSR 128."""

import sys

import tone_post

PATHS = 8
PERIOD = 2.5e-9
OSR = 128

if __name__ == "__main__":
    sys.exit(tone_post.main(PATHS, PERIOD, OSR))
