#!/usr/bin/env python3
# ============================================================================
# range_post.py    Input range and unit full scale
# ============================================================================

import sys
from pathlib import Path

# package from the project root, wherever the script is run
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habrad import post

TAP_DB = [0.0, 8.0, 16.0]    # nominal tap attenuation per unit, dB

if __name__ == "__main__":
    sys.exit(post.main(post.range_figures, TAP_DB))
