# ----------------------------------------------------------------------------
# cputime.py   Run time of each bench from a sign-off run folder
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Span from the first file written in a run folder to the last, for one single-thread run."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        return None
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser(description="seconds of each bench of a sign-off run, summed over its runs")
    parser.add_argument("spec_folder", help="build/signoff/NAME/spec")
    args = parser.parse_args()
    root = Path(args.spec_folder)
    benches = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if not benches:
        print(f"cputime: no bench folders under {root}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'seconds':>9}")
    for bench in benches:
        spans = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if any(span is None for span in spans):
            print(f"cputime: a run of {bench.name} left fewer than two files", file=sys.stderr)
            return 1
        seconds = sum(spans)
        total += seconds
        print(f"{bench.name:<10} {len(spans):>5} {seconds:>9.0f}")
    print(f"{'total':<10} {'':>5} {total:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
