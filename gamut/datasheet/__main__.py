import argparse
import sys
from pathlib import Path

from . import NETLIST, PAGE, RUNS, SIGNOFF_REPORT, SWEEPS, VALUES, DatasheetError
from . import inputs, page, plots, runs


def main():
    parser = argparse.ArgumentParser(prog="python -m gamut.datasheet",
                                     description="write the potentiostat's datasheet and its plots")
    parser.add_argument("--out", default=str(PAGE))
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--sweeps", default=str(SWEEPS))
    parser.add_argument("--report", default=str(SIGNOFF_REPORT), help="report.json of signoff run, for the area")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args()
    out = Path(args.out)
    try:
        found = inputs.gather(args.values, args.netlist, args.sweeps, args.report)
        done = runs.run_all(found["corners"], found["netlist"], found["noise_params"], found["loop_params"],
                            found["noise_corner"], args.runs)
        runs.check(done, found["found"], found["corners"], found["loop_params"], Path(args.values).parent)
        plots.draw(found, done, out.parent / "plots")
        written = page.text(found, done)
    except DatasheetError as error:
        sys.exit(f"gamut.datasheet: {error}")
    out.write_text(written)


if __name__ == "__main__":
    main()
