"""we_nor2_1: Y = !(A | B)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wellsized.generate import Cell, main  # noqa: E402

CELL = Cell(name="we_nor2_1", inputs=["A", "B"], pull_down="A | B", order=["A", "B"],
            kit="sky130_fd_sc_hd__nor2_1")

if __name__ == "__main__":
    main(CELL)
