# ----------------------------------------------------------------------------
# crossings.py   Table of the crossing runs from their logs
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

CROSSINGS = ("ss_1v70_70C", "ff_1v70_70C", "ff_1v90_0C_rc_high", "ss_1v70_0C_rc_low")
COLUMNS = (
    ("gain", "conversion_gain_db", "Gain (dB)"),
    ("gain", "if_pair_vds_min_v", "IF pair headroom (V)"),
    ("gain", "lo_swing_v", "LO swing (V)"),
    ("gain", "idd_ma", "Supply (mA)"),
    ("match", "s22_p_db", "S22 (dB)"),
    ("startup", "iref_ua", "Start-up (uA)"),
    ("loop", "peak_gain_db", "Bias loop (dB)"),
    ("cmloop", "phase_margin_deg", "CM margin (deg)"),
    ("offset", "dac_span_mv", "DAC span (mV)"),
)
FAILED = "failed"
NAME = re.compile(r"^[a-z_0-9]+$")
LINE = re.compile(r"^(\w+) (\S+)( [^:]*)?: (.*)$")


def figures(log, corner):
    """Figures of each bench's run at the crossing's own supply and temperature."""
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if not match or match.group(2) != corner:
            continue
        settings = (match.group(3) or "").split()
        if any(item.startswith(("vdd=", "temp=")) for item in settings):
            continue
        bench = match.group(1)
        try:
            values = {}
            for name, _, value in (pair.partition("=") for pair in match.group(4).split(", ")):
                if not NAME.match(name):
                    raise ValueError(name)
                values[name] = float(value)
        except ValueError:
            # an error message in place of figures
            found[(bench, FAILED)] = True
            continue
        for name, number in values.items():
            # the worse of a start-up's two ramps
            key = (bench, name)
            found[key] = min(found.get(key, number), number) if bench == "startup" else number
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    rows = []
    status = 0
    for corner in CROSSINGS:
        found = {}
        for part in ("gain", "blocks"):
            log = folder / f"{corner}.{part}.log"
            if not log.is_file():
                print(f"crossings: {log} is missing", file=sys.stderr)
                return 1
            found.update(figures(log, corner))
        cells = []
        for bench, name, _ in COLUMNS:
            if (bench, FAILED) in found:
                cells.append("run failed")
                status = 1
            elif (bench, name) in found:
                cells.append(f"{found[(bench, name)]:.4g}")
            else:
                cells.append("no value")
                status = 1
        rows.append([corner] + cells)
    header = ["Crossing"] + [title for _, _, title in COLUMNS]
    print(".. list-table::\n   :header-rows: 1\n")
    for row in [header] + rows:
        print("   * - " + "\n     - ".join(row))
    return status


if __name__ == "__main__":
    sys.exit(main())
