#!/usr/bin/env python3
# =============================================================================
# check_vin.py  --  differential input check for make tt
# =============================================================================
import re
import sys
from decimal import Decimal

# the number form that signoff sim hands to the deck as a value
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")

# vinp and vinn are 0.35 V plus and minus half of VIN
FULL_SCALE = Decimal("0.7")

MESSAGE = ("make tt: VIN must be a number of volts from -0.7 to 0.7 "
           "(both inputs within 0 to 0.7 V), got {}")


def accepted(text):
    return bool(NUMBER.fullmatch(text)) and Decimal(text).copy_abs() <= FULL_SCALE


def main(arguments):
    text = " ".join(arguments)
    if len(arguments) != 1 or not accepted(text):
        print(MESSAGE.format(repr(text)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
