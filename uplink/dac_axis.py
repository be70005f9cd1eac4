# ----------------------------------------------------------------------------
# dac_axis.py   Leakage phasor against the DAC code, no mismatch
# ----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

from uplink import spectrum, trim
from uplink.header import header

BLOCKS = ("bias_gm", "lo_balun", "gilbert_core", "offset_dac", "output_stage")
CODES = (-32, 0, 31)


def main():
    parser = argparse.ArgumentParser(description="leakage phasor at codes -32, 0 and +31 at tt without mismatch")
    parser.add_argument("folder")
    args = parser.parse_args()
    root = Path.cwd()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((root / "circuits" / f"{block}.spice").read_text() for block in BLOCKS))
    header_path = folder / "header.spice"
    header_path.write_text(header())
    log = []
    bench = trim.Bench(header_path, netlist, root, folder, "axis", log)

    leakage = {code: bench.leakage(code) for code in CODES}
    sideband = abs(bench.sideband(0)["sideband"])
    axis = leakage[31] - leakage[-32]
    unit = axis / abs(axis)
    print(f"sideband at code 0: {sideband * 1e3:.3f} mV")
    for code in CODES:
        rotated = leakage[code] / unit
        print(f"code {code:+3d}: in phase {rotated.real * 1e3:+9.4f} mV, quadrature {rotated.imag * 1e3:+9.4f} mV, "
              f"magnitude {spectrum.db20(abs(leakage[code]) / sideband):7.2f} dBc")
    quadrature = [(leakage[code] / unit).imag for code in CODES]
    spread = max(quadrature) - min(quadrature)
    print(f"quadrature movement over the codes: {spectrum.db20(max(spread, 1e-12) / sideband):.1f} dBc of the sideband")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
