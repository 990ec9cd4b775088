"""Picture of the routed dubhe_ctrl"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from plot_layout import main

if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: $PYTHON_EXE flow/plot_block.py GDS PNG")
    main(sys.argv[1], "dubhe_ctrl", sys.argv[2], width=720, height=720)
