#!/usr/bin/env python3
# ============================================================================
# s11_post.py    Worst input reflection over frequency
# ============================================================================

import sys
from pathlib import Path

# package from the project root, wherever the script is run
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habrad import post

PERIODS = 10    # whole periods taken from the end of each transient

if __name__ == "__main__":
    sys.exit(post.main(post.s11_figures, PERIODS))
