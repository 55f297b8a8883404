import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = (ROOT / "tests" / "cases" / "read_log_sample.txt").read_text()


def show(text, *options):
    with tempfile.TemporaryDirectory(prefix="show_word_") as folder:
        path = Path(folder) / "run.log"
        path.write_text(text)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "show_word.py"), str(path),
                                 *options], capture_output=True, text=True)
    return result.returncode, result.stdout


class ShowWord(unittest.TestCase):
    def assert_fails(self, text):
        status, output = show(text)
        self.assertNotEqual(status, 0)
        self.assertNotIn("Q = ", output)

    # KNOWN ANSWER
    def test_correct_words(self):
        # row 0 is the low byte
        status, output = show(SAMPLE)
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "first read: Q = 0x00C93CA5, expected 0x00C93CA5, correct",
            "second read: Q = 0xFF36C35A, expected 0xFF36C35A, correct"])

    def test_wrong_bits_in_either_read_and_row(self):
        text = SAMPLE.replace("row0_first = 165", "row0_first = 173")
        text = text.replace("row3_second = 255", "row3_second = 63")
        status, output = show(text)
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "first read: Q = 0x00C93CAD, expected 0x00C93CA5, 1 bits wrong",
            "second read: Q = 0x3F36C35A, expected 0xFF36C35A, 2 bits wrong"])

    def test_other_rows(self):
        # the second pattern's rows against the sample's words: each byte compared as given
        status, output = show(SAMPLE, "--rows", "0x5A,0x0F,0x81,0xFF")
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "first read: Q = 0x00C93CA5, expected 0xFF810F5A, 22 bits wrong",
            "second read: Q = 0xFF36C35A, expected 0x007EF0A5, 22 bits wrong"])

    def test_rows_that_are_not_four_bytes_fail(self):
        for rows in ("0x5A,0x0F,0x81", "0x5A,0x0F,0x81,0x100", "0x5A,0x0F,0x81,zz"):
            with self.subTest(rows=rows):
                status, output = show(SAMPLE, "--rows", rows)
                self.assertNotEqual(status, 0)
                self.assertNotIn("Q = ", output)

    def test_rows_in_any_order_in_the_log(self):
        lines = SAMPLE.splitlines()
        status, output = show("\n".join(reversed(lines)) + "\n")
        self.assertEqual(output, show(SAMPLE)[1])

    # MISSING OR GARBLED INPUT
    def test_missing_row_fails(self):
        self.assert_fails(SAMPLE.replace("row2_second = 54\n", ""))
        self.assert_fails(SAMPLE.replace("row0_first = 165\n", ""))

    def test_incomplete_read_fails(self):
        self.assert_fails("t_last_ns = 225\nread incomplete: the transient stopped at t_last_ns, "
                          "no figure printed\n")

    def test_garbled_value_fails(self):
        for garbled in ("row1_first = 6O", "row1_first = ", "row1_first = 60.5",
                        "row1_first = 300", "row1_first = -4", "row1_first = nan"):
            with self.subTest(garbled=garbled):
                self.assert_fails(SAMPLE.replace("row1_first = 60", garbled))

    def test_row_printed_twice_fails(self):
        self.assert_fails(SAMPLE.replace("row2_first = 201\n", "row2_first = 201\nrow2_first = 200\n"))

    def test_missing_log_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "show_word.py"),
                                 str(ROOT / "tests" / "cases" / "no_such.log")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
