# ----------------------------------------------------------------------------
# wells.py   P-well junction estimates added to an extraction
# ----------------------------------------------------------------------------
import math
from pathlib import Path

# pw2dn junction of the kit at tt, per um2 and per um, and its grading
AREA_FF_UM2 = 0.38945 * 0.982
EDGE_FF_UM = 0.3743 * 0.96304
AREA_PB, AREA_MJ = 0.58758, 0.33982
EDGE_PB, EDGE_MJ = 0.5348, 0.23357

# Every isolated p-well sits 0.9 to 1.5 V below the deep n-well on vdd, so the
# estimate is taken at 1 V of reverse bias.
REVERSE_V = 1.0


class WellError(RuntimeError):
    pass


def junction_ff(area_um2, edge_um, reverse_v=REVERSE_V):
    """pw2dn junction capacitance of one well at a reverse bias."""
    if area_um2 <= 0 or edge_um <= 0:
        raise WellError("a well needs a positive area and edge")
    return (AREA_FF_UM2 * area_um2 * (1 + reverse_v / AREA_PB) ** -AREA_MJ
            + EDGE_FF_UM * edge_um * (1 + reverse_v / EDGE_PB) ** -EDGE_MJ)


def read_wells(path):
    """One line a well: net, drawn area in um2, drawn edge in um."""
    wells = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3:
            raise WellError(f"{path}:{number}: a well line is net, area and edge")
        try:
            area, edge = float(words[1]), float(words[2])
        except ValueError:
            raise WellError(f"{path}:{number}: area and edge must be numbers") from None
        if not (math.isfinite(area) and math.isfinite(edge)):
            raise WellError(f"{path}:{number}: area and edge must be finite")
        wells.append((words[0], area, edge))
    return wells


def extracted_ff(text, net, supply):
    """Capacitance that the extraction already holds between a net and the supply."""
    from uplink.merge_fingers import number

    total = 0.0
    for index, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) >= 4 and words[0][:1].upper() == "C" and {words[1], words[2]} == {net, supply}:
            total += number(words[3], index) * 1e15
    return total


def add_wells(text, wells, supply="vdd"):
    """The extraction with each well's missing junction capacitance added before .ends."""
    lines = text.rstrip("\n").splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError("the extraction must hold exactly one subcircuit")
    known = {word for line in lines if not line.startswith("*") for word in line.split()[1:]}
    added = []
    for net, area, edge in wells:
        if net not in known:
            raise WellError(f"well net {net} is not in the extraction")
        missing = junction_ff(area, edge) - extracted_ff(text, net, supply)
        if missing > 0:
            added.append(f"Cwell_{net} {net} {supply} {missing:.4g}f")
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines) + "\n", added
