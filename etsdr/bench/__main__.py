# Bench commands that sign-off runs: python3 -m etsdr.bench BENCH CELL
import sys

from ..spice import SpiceError
from .context import BenchError, from_signoff


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m etsdr.bench balance|balance_max|margins CELL", file=sys.stderr)
        return 2
    bench, cell_name = argv
    try:
        context = from_signoff(cell_name)
        if bench == "balance":
            from .balance import signoff_bench
            figures = signoff_bench(context, load="latch")
        elif bench == "balance_max":
            from .balance import signoff_bench
            figures = signoff_bench(context, load="max")
        elif bench == "margins":
            from .margins import signoff_bench
            figures = signoff_bench(context)
        else:
            print(f"unknown bench {bench}", file=sys.stderr)
            return 2
    except (BenchError, SpiceError) as error:
        print(f"{bench} {cell_name}: {error}", file=sys.stderr)
        return 1

    # print each figure as sign-off reads it
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv[1:]))
