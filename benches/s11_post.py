#!/usr/bin/env python3
# ============================================================================
# s11_post.py    Worst input reflection over frequency
# ============================================================================

import sys
from pathlib import Path

# package from the project root, wherever the script is run
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habrad import post, sparams

PERIODS = 10    # whole periods taken from the end of each transient


# ----------------------------------------------------------------------------
# Every case for the datasheet plot
# ----------------------------------------------------------------------------

def write_csv(folder, periods):
    lines = ["mhz,selection,s11_db"]
    for label, mhz, plot in sorted(post.s11_cases(folder),
                                   key=lambda case: (case[1], case[0])):
        match = post.S11_NAME.fullmatch(label)
        selection = match.group(2) if match and match.group(2) else ""
        result = sparams.reflection(plot.scale, plot.vector("v(rfin)"),
                                    plot.vector("i(vport)"), mhz * 1e6,
                                    periods)
        lines.append(f"{mhz:g},{selection},{result.s11_db:.6f}")
    (folder / "s11.csv").write_text("\n".join(lines) + "\n")


def figures(folder, periods):
    values, notes = post.s11_figures(folder, periods)
    write_csv(folder, periods)
    return values, notes


if __name__ == "__main__":
    sys.exit(post.main(figures, PERIODS))
