"""p2 and the zero of the loop bench for CACE, from the loop gain that the bench writes beside its data.

CACE calls postprocess once for each condition set. The fit's figures go back in SI units, and the
lines that signoff's post would print are written to loop_fit.txt in the run's folder.
"""

import sys
from pathlib import Path

from naspole.loop_fit import RESPONSE, figures, lines, read_response

# The fit's figures and the factor from each to SI units, under the names of the datasheet.
NAMES = {"p2_mhz": ("p2", 1e6), "p2_pair": ("p2_pair", 1), "p2_damping": ("p2_damping", 1),
         "zero_mhz": ("zero", 1e6), "zero_lead_deg": ("zero_lead_deg", 1)}


# A figure that the fit leaves unnamed comes back as an empty list, which CACE shows as [] for
# this condition set. Left out of the answer, it would make CACE drop the whole parameter.
# Notes go to stderr, because CACE 2.13 hangs on what a script prints to stdout.
def postprocess(results, conditions):
    folder = Path(conditions["simpath"])
    found, notes = figures(*read_response(folder / RESPONSE))
    (folder / "loop_fit.txt").write_text("\n".join(lines(found, notes)) + "\n")
    for note in notes:
        print(f"loop fit in {folder}: {note}", file=sys.stderr)
    return {name: [found[key] * scale] if key in found else [] for key, (name, scale) in NAMES.items()}
