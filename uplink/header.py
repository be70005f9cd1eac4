# ----------------------------------------------------------------------------
# header.py   SKY130 model header for one corner
# ----------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A combined models under {root}")
    return combined


def header(process="tt", vdd=1.8, temp=27.0, res="typ", cap="typ", seed=None, options=""):
    """Model lines of one corner; a seed turns the kit's mismatch on, options go on the .option line."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if res not in LEVELS or cap not in LEVELS:
        raise ValueError("res and cap are each typ, low or high")
    if (res == "typ") != (cap == "typ"):
        raise ValueError("the kit moves res and cap together")
    combined = kit_root()
    continuous = combined / "continuous"
    rescap = f"res_{LEVELS[res][1]}__cap_{LEVELS[cap][1]}"
    mismatch = 0 if seed is None else 1

    lines = [f"* {process}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}"
             + ("" if seed is None else f", mismatch seed {seed}")]
    lines += [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{LEVELS[res][0]}.spice",
              f".include {continuous}/parameters_cap_{LEVELS[cap][0]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice"]
    settings = ([f"seed={int(seed)}"] if seed is not None else []) + options.split()
    if settings:
        lines.append(".option " + " ".join(settings))
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def signoff_paths(bench):
    """Run folder, corner header and netlist that the sign-off command gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set") from None


def main():
    parser = argparse.ArgumentParser(description="write a SKY130 model header")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--res", default="typ")
    parser.add_argument("--cap", default="typ")
    parser.add_argument("--seed", type=int)
    parser.add_argument("output")
    args = parser.parse_args()
    Path(args.output).write_text(header(args.process, args.vdd, args.temp, args.res, args.cap, args.seed))


if __name__ == "__main__":
    main()
