"""Print the two words of a read bench log in hexadecimal beside the words they should equal."""
import argparse
import re

PATTERN = (0xA5, 0x3C, 0xC9, 0x00)  # rows 0..3 of the first read; the second read is the complement


def rows(log_text, read):
    found = re.findall(rf"^row([0-3])_{read} = (.*?)\s*$", log_text, re.M)
    if sorted(row for row, _ in found) != ["0", "1", "2", "3"]:
        raise ValueError(f"the log lacks the four row lines of the {read} read, or has one twice")
    values = {}
    for row, text in found:
        try:
            value = float(text)
        except ValueError:
            value = None
        if value is None or not 0 <= value <= 255 or value != int(value):
            raise ValueError(f"row {row} of the {read} read is '{text}', not a byte")
        values[row] = int(value)
    return [values[str(row)] for row in range(4)]


def word(row_bytes):
    return sum(byte << (8 * row) for row, byte in enumerate(row_bytes))


def byte_list(text):
    """Four rows as the deck's row0..row3 take them, e.g. 0x5A,0x0F,0x81,0xFF."""
    values = [int(item, 0) for item in text.split(",")]
    if len(values) != 4 or not all(0 <= value <= 255 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not four bytes")
    return tuple(values)


def main(path, pattern=PATTERN):
    text = open(path).read()
    expected = {"first": word(pattern), "second": word(pattern) ^ 0xFFFFFFFF}
    words = {read: word(rows(text, read)) for read in ("first", "second")}
    for read, got in words.items():
        wrong = bin(got ^ expected[read]).count("1")
        verdict = "correct" if wrong == 0 else f"{wrong} bits wrong"
        print(f"{read} read: Q = 0x{got:08X}, expected 0x{expected[read]:08X}, {verdict}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the read bench's run.log")
    parser.add_argument("--rows", type=byte_list, default=PATTERN,
                        help="the first read's rows 0..3, when the run set others")
    arguments = parser.parse_args()
    main(arguments.log, arguments.rows)
