import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([-+]?\d+(\.\d*)?([eE][-+]?\d+)?)")


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str

    @property
    def figures(self):
        figures = {}
        for line in self.stdout.splitlines():
            if line.startswith("# "):
                assert "=" not in line, f"comment line looks like a figure: {line!r}"
                continue
            match = FIGURE_LINE.fullmatch(line)
            assert match, f"stray output line: {line!r}"
            assert match[1] not in figures, f"figure printed twice: {match[1]}"
            figures[match[1]] = float(match[2])
        return figures

    @property
    def comments(self):
        return [line[2:] for line in self.stdout.splitlines() if line.startswith("# ")]

    def assert_failed(self, *phrases):
        assert self.returncode == 2, (self.returncode, self.stdout, self.stderr)
        assert self.stdout == ""
        lines = self.stderr.strip().splitlines()
        assert len(lines) == 1, self.stderr
        assert lines[0].startswith("ragexc_measure: error: ")
        for phrase in phrases:
            assert phrase in lines[0], lines[0]


@pytest.fixture
def measure():
    def run(*args, signoff_dir=None, cwd=ROOT):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        environment["PYTHONPATH"] = str(ROOT)
        result = subprocess.run(
            [sys.executable, "-m", "ragexc_measure", *map(str, args)],
            cwd=cwd,
            env=environment,
            capture_output=True,
            text=True,
            stdin=subprocess.DEVNULL,
        )
        return Run(result.returncode, result.stdout, result.stderr)

    return run


@pytest.fixture
def write_wrdata():
    # same layout as ngspice's wrdata with wr_singlescale, wr_vecnames and numdgt=7
    def write(path, names, *columns):
        lines = [" " + "".join(f"{name:<15}" for name in names)]
        lines += [" ".join(f"{value: .7e}" for value in row) + " " for row in zip(*columns)]
        path.write_text("\n".join(lines) + "\n")
        return path

    return write


def ngspice_digits(values):
    return [float(f"{value:.7e}") for value in values]
