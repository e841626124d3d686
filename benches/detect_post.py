#!/usr/bin/env python3
# ============================================================================
# detect_post.py    Worst unit slope about mid-range
# ============================================================================

import sys
from pathlib import Path

# package from the project root, wherever the script is run
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habrad import post

if __name__ == "__main__":
    sys.exit(post.main(post.detect_figures))
