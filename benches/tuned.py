"""A bench deck run at the code that its own tuner deck finds, then its post script.

Usage: python3 benches/tuned.py DECK [--post SCRIPT] [--parameter NAME ...] [--set NAME=VALUE ...]

DECK is a deck in benches/ without its .sp.  Each NAME is a deck parameter that a row
sets through SIGNOFF_<NAME>, and one that is not set leaves the deck's own .param.
--set gives a parameter this bench's own value, which a row's setting replaces.
"""

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bank_code  # noqa: E402
import block_figures  # noqa: E402
import decks  # noqa: E402
from wrdata import BenchError  # noqa: E402


def parameter_lines(names, environment):
    """.param lines for the names that the environment sets as SIGNOFF_<NAME>."""
    lines = []
    for name in names:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        try:
            float(value)
        except ValueError as error:
            raise BenchError(f"SIGNOFF_{name.upper()} is {value!r}, not a number") from error
        lines.append(f".param {name} = {value}")
    return lines


def fixed_lines(settings):
    """.param lines for NAME=VALUE settings, each value a number."""
    lines = []
    for setting in settings:
        name, _, value = setting.partition("=")
        try:
            float(value)
        except ValueError as error:
            raise BenchError(f"--set {setting!r} is not NAME=number") from error
        if not name.isidentifier():
            raise BenchError(f"--set {setting!r} has no parameter name")
        lines.append(f".param {name} = {value}")
    return lines


def printed_figures(log):
    """Every 'name = number' line of a deck's log, in order, as the deck printed it."""
    figures = []
    with open(log) as handle:
        for line in handle:
            match = block_figures.PRINTED.match(line)
            if match:
                try:
                    float(match.group(2))
                except ValueError:
                    continue
                figures.append((match.group(1), match.group(2)))
    return figures


def run_post(script, folder):
    """The post script's printed figures; it reads the deck's files in folder."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, os.path.join(ROOT, script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{script} exited with {result.returncode}")
    return result.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post")
    parser.add_argument("--parameter", action="append", default=[])
    parser.add_argument("--set", action="append", default=[])
    options = parser.parse_args(arguments)
    try:
        folder, header, netlist = decks.signoff_files()
        code = bank_code.bench_code()
        given = parameter_lines(options.parameter, os.environ)
        named = {line.split()[1].lower() for line in given}
        fixed = [line for line in fixed_lines(options.set) if line.split()[1].lower() not in named]
        lines = bank_code.code_parameters(code) + fixed + given
        decks.write_deck(f"{options.deck}.sp", folder, options.deck, header, netlist, parameters=lines)
        log = decks.simulate(folder, options.deck)
        for name, value in printed_figures(log):
            print(f"{name} = {value}")
        if options.post:
            sys.stdout.write(run_post(options.post, folder))
    except (BenchError, OSError) as error:
        print(f"tuned {options.deck}: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"code_from_tuner = {int(bank_code.from_tuner())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
