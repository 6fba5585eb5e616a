import pathlib

CASES = pathlib.Path(__file__).parent / "cases"
