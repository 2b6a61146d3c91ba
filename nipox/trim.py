"""Production frequency trim of nipox from what a tester sees."""

import argparse
import csv
import dataclasses
import io
import math
import sys

from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

TARGET_HZ = 2.440e9
LIMIT_HZ = 6e6
LOWEST_CODE, HIGHEST_CODE = 0, 31
# the detector rests at 0.13 to 0.29 V with EN low, depending on the corner, so a part is
# judged on how far VPK rises in the burst, not on its level
VPK_RISE_MIN_V = 0.05


class TrimError(ValueError):
    """A measurement that the procedure cannot use."""


@dataclasses.dataclass
class Result:
    code: int
    frequency_hz: float
    vpk_v: float
    error_hz: float
    flags: list
    measured: list
    idle_vpk: float

    @property
    def passed(self):
        return not self.flags


def _checked(code, reading):
    try:
        frequency, vpk = (float(value) for value in reading)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: the tester gave {reading!r}, not a frequency and a detector voltage") from None
    if not (math.isfinite(frequency) and frequency > 0):
        raise TrimError(f"code {code}: frequency {frequency!r} is not a positive number")
    if not math.isfinite(vpk):
        raise TrimError(f"code {code}: detector voltage {vpk!r} is not a number")
    return frequency, vpk


def interpolate(frequency_low_code, frequency_high_code, target=TARGET_HZ):
    """The real code at which the target falls, taking log f as linear in code.

    The output branch is inductive and shunts the tank coil, so the tank inductance falls
    as the frequency falls and 1/f^2 is not linear in the bank capacitance. On the whole
    macro, log f follows the code to within half a code at every corner, while 1/f^2 puts
    the target one to one and a half codes low.
    """
    if frequency_low_code == frequency_high_code:
        raise TrimError("both end codes give the same frequency")
    share = math.log(target / frequency_low_code) / math.log(frequency_high_code / frequency_low_code)
    return LOWEST_CODE + share * (HIGHEST_CODE - LOWEST_CODE)


def trim(measure, idle_vpk, target=TARGET_HZ, limit=LIMIT_HZ, rise_min=VPK_RISE_MIN_V):
    """Choose a trim code with at most four measurements.

    measure(code) returns (frequency in Hz, peak-detector voltage in V) for a burst at that
    code, and idle_vpk is the detector voltage read with EN low. Frequency falls as the code
    rises. The end codes are measured, the code is interpolated, measured, and moved by one
    step if its error exceeds half a step.
    """
    try:
        idle_vpk = float(idle_vpk)
    except (TypeError, ValueError):
        raise TrimError(f"the idle detector reading {idle_vpk!r} is not a number") from None
    if not math.isfinite(idle_vpk):
        raise TrimError(f"the idle detector reading {idle_vpk!r} is not a number")
    measured = {}

    def take(code):
        if code not in measured:
            measured[code] = _checked(code, measure(code))
        return measured[code]

    flags = []
    low, high = take(LOWEST_CODE)[0], take(HIGHEST_CODE)[0]
    if not low > high:
        flags.append("slope")
        code = LOWEST_CODE if abs(low - target) <= abs(high - target) else HIGHEST_CODE
    else:
        code = min(max(round(interpolate(low, high, target)), LOWEST_CODE), HIGHEST_CODE)
        frequency = take(code)[0]
        step = (low - high) / (HIGHEST_CODE - LOWEST_CODE)
        if abs(frequency - target) > step / 2:
            other = code + (1 if frequency > target else -1)
            if LOWEST_CODE < code < HIGHEST_CODE:
                other = _next_code(measured, code, other, target)
            if LOWEST_CODE <= other <= HIGHEST_CODE and abs(take(other)[0] - target) < abs(frequency - target):
                code = other
    frequency, vpk = take(code)
    error = frequency - target
    if abs(error) > limit:
        flags.append("range")
    if any(reading[1] - idle_vpk < rise_min for reading in measured.values()):
        flags.append("amplitude")
    return Result(code, frequency, vpk, error, flags, sorted((code, *reading) for code, reading in measured.items()),
                  idle_vpk)


def _next_code(measured, code, guess, target):
    """The neighbour of code that the curve through the three measured codes points to.

    log f is close to linear in code but bends a little, so a monotonic cubic through the
    measured points places the target better than the chord.
    """
    codes = sorted(measured)
    curve = PchipInterpolator(codes, [math.log(measured[one][0]) for one in codes])
    goal = math.log(target)
    if (curve(codes[0]) - goal) * (curve(codes[-1]) - goal) > 0:
        return guess
    place = brentq(lambda x: float(curve(x)) - goal, codes[0], codes[-1])
    return code + 1 if place > code else code - 1


def read_table(text):
    """Read a tester table of lines 'code,frequency_hz,vpk_v' in any code order.

    Lines starting with # are comments. A header line naming the columns may come first. Codes are whole numbers from 0 to 31,
    each at most once, and both end codes must be present.
    """
    lines = [line for line in text.split("\n") if not line.lstrip().startswith("#")]
    rows = [row for row in csv.reader(io.StringIO("\n".join(lines))) if row and any(word.strip() for word in row)]
    if rows and [word.strip().lower() for word in rows[0]] == ["code", "frequency_hz", "vpk_v"]:
        rows = rows[1:]
    table = {}
    for number, row in enumerate(rows, 1):
        if len(row) != 3:
            raise TrimError(f"row {number} has {len(row)} fields, not code, frequency and detector voltage")
        try:
            code = int(row[0])
        except ValueError:
            raise TrimError(f"row {number}: code {row[0]!r} is not a whole number") from None
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise TrimError(f"row {number}: code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
        if code in table:
            raise TrimError(f"row {number}: code {code} is given twice")
        try:
            table[code] = _checked(code, (float(row[1]), float(row[2])))
        except ValueError:
            raise TrimError(f"row {number}: {row[1]!r} or {row[2]!r} is not a number") from None
    for code in (LOWEST_CODE, HIGHEST_CODE):
        if code not in table:
            raise TrimError(f"the table has no row for code {code}")
    return table


def from_table(table, idle_vpk, **options):
    """Trim against a table of earlier measurements, as if each row were a burst."""
    def measure(code):
        if code not in table:
            raise TrimError(f"the table has no row for code {code}, which the procedure asked for")
        return table[code]
    return trim(measure, idle_vpk, **options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim nipox from a table of code, frequency and detector voltage")
    parser.add_argument("table", help="CSV file, or - for standard input")
    parser.add_argument("--idle-vpk", type=float, required=True, help="detector voltage read with EN low")
    parser.add_argument("--target", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)
    text = sys.stdin.read() if args.table == "-" else open(args.table).read()
    try:
        result = from_table(read_table(text), args.idle_vpk, target=args.target)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"code = {result.code}")
    print(f"frequency_hz = {result.frequency_hz:.6g}")
    print(f"error_hz = {result.error_hz:.6g}")
    print(f"vpk_v = {result.vpk_v:.4g}")
    print(f"vpk_rise_v = {result.vpk_v - result.idle_vpk:.4g}")
    print("flags = " + (",".join(result.flags) or "none"))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
