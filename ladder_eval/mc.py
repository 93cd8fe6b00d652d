import sys

from ladder_eval import linearity, spread, taps


def figures(path, volts):
    return [
        ("inl_lsb", linearity.worst(linearity.inl(volts))),
        ("dnl_lsb", linearity.worst(linearity.dnl(volts))),
        *spread.figures(path, volts),
    ]


def main(arguments=None):
    return taps.run("mc", figures, arguments)


if __name__ == "__main__":
    sys.exit(main())
