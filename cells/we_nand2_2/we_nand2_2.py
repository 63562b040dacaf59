import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wellsized import build  # noqa: E402
from wellsized.generate import Cell  # noqa: E402

CELL = Cell(name="we_nand2_2", inputs=["A", "B"], pull_down="A & B", order=["A", "B"], drive=2,
            kit="sky130_fd_sc_hd__nand2_2")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build"
    sys.exit(build.main(["--out", out, CELL.name]))
