import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "readme_table.py"
START, END = "<!-- results: typed in by tools/readme_table.py -->", "<!-- end of results -->"


def run(table_text, readme_text):
    with tempfile.TemporaryDirectory() as folder:
        table, readme = Path(folder) / "table.md", Path(folder) / "README.md"
        table.write_text(table_text)
        readme.write_text(readme_text)
        result = subprocess.run([sys.executable, str(TOOL), str(table), str(readme), "run X"],
                                capture_output=True, text=True)
        return result.returncode, readme.read_text()


class ReadmeTableTest(unittest.TestCase):
    def test_table_replaces_the_old_one_between_the_markers(self):
        code, text = run("| Row | Worst |\n|---|---|\n| gain | 39.99 |\n",
                         f"head\n{START}\nold table\n{END}\ntail\n")
        self.assertEqual(code, 0)
        self.assertIn("| gain | 39.99 |", text)
        self.assertNotIn("old table", text)
        self.assertNotIn("{table}", text)
        self.assertTrue(text.startswith("head\n") and text.endswith(f"{END}\ntail\n"))
        self.assertIn("From run X.", text)

    def test_missing_marker_fails(self):
        code, text = run("| a |\n", f"head\n{START}\nno end marker\n")
        self.assertNotEqual(code, 0)
        self.assertEqual(text, f"head\n{START}\nno end marker\n")


if __name__ == "__main__":
    unittest.main()
