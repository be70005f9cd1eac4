# ----------------------------------------------------------------------------
# stimulus.py   Sources and loads around the macro's pins
# ----------------------------------------------------------------------------
import math

F_IF = 10e6
CODE_WIDTH = 6
CODE_OFFSET = 32


def if_amplitude(available_dbm, source_ohm=100.0):
    """Peak of each half of the floating IF source for a given available power."""
    return math.sqrt(8 * source_ohm * 10 ** (available_dbm / 10) * 1e-3) / 2


def code_bits(code):
    if not -CODE_OFFSET <= code < CODE_OFFSET:
        raise ValueError(f"code {code} lies outside -32 to +31")
    word = code & 0x3F
    return [(word >> bit) & 1 for bit in reversed(range(CODE_WIDTH))]


def supply(enable=True):
    return ["vsupply vdd 0 {vdd}",
            f"ven en_drive 0 {'{vdd}' if enable else '0'}",
            "ren en_drive en 1k"]


def lo(frequency, amplitude=0.2):
    """LO from 50 ohm, -10 dBm available at 0.2 V peak."""
    return [f"vlo lo_source 0 sin(0 {amplitude:.6g} {frequency:.6g})",
            "rlo lo_source lo 50"]


def intermediate(amplitude, offset=0.0):
    """Floating 100 ohm differential IF source, at rest when the amplitude is zero.

    offset is a DC voltage across the source, of which half reaches the pins.
    """
    return [f"vifp ifp_source if_mid sin({offset / 2:.6g} {amplitude:.6g} {F_IF:.6g})",
            f"vifn if_mid ifn_source sin({offset / 2:.6g} {amplitude:.6g} {F_IF:.6g})",
            "rifp ifp_source ifp 50",
            "rifn ifn_source ifn 50",
            "rfloat if_mid 0 1g"]


def code(value, static=False):
    """Trim pins driven through 1 kohm, the ones rising in the first nanosecond.

    A static code holds its levels from the operating point on, as a part does
    once the tester has written its trim.
    """
    high = "{vdd}" if static else "pwl(0 0 1n {vdd})"
    lines = []
    for index, bit in zip(range(CODE_WIDTH - 1, -1, -1), code_bits(value)):
        lines.append(f"vcode{index} code{index}_drive 0 {high}" if bit else
                     f"vcode{index} code{index}_drive 0 0")
        lines.append(f"rcode{index} code{index}_drive code{index} 1k")
    return lines


PINS = "vdd 0 en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn"
