import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wellsized import build  # noqa: E402
from wellsized.generate import Cell  # noqa: E402

CELL = Cell(name="we_aoi22_1", inputs=["A1", "A2", "B1", "B2"], pull_down="(A2 & A1) | (B2 & B1)",
            order=["A2", "A1", "B1", "B2"],
            kit="sky130_fd_sc_hd__a22oi_1")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build"
    sys.exit(build.main(["--out", out, CELL.name]))
