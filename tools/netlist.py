"""Command line shared by the netlist generators."""
import argparse
import sys


def write(build, default_out, description, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=default_out, help="output file, or - for standard output")
    args = parser.parse_args(argv)
    text = build()
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as handle:
            handle.write(text)
