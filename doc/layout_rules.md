# Our own layout rules

Extraction sees only resistance and capacitance, so nothing in sign-off would notice a missing guard ring. `naspole/rules/check.py` checks three rules of our own on the drawn GDS in `klayout -zz`. It takes the kit's layer numbers from the kit's KLayout layer properties, so a layer the kit does not name stops it. `make rules` runs it on `build/gds/miller_ota.gds`, and `make` and `make test` run it before signoff, so a violation fails CI. It prints each ring with its tap, net, outer box and count of gates, each violation with its place in um, the three figures below, and a last line `rules: pass` or `rules: fail`. A missing or unreadable GDS, a GDS with more than one top cell, or a crash exits with 1 and prints no pass.

## The rules

| rule | what holds |
|---|---|
| guard_ring | Every MOS gate (GatPoly over Activ) lies in the hole of a closed ring of its tap. An NMOS gate needs a ptap ring (Activ with pSD, outside NWell) whose net carries the label vss. A PMOS gate needs an ntap ring (Activ in NWell without pSD) in its own n-well, whose net is that of the source or drain of a PMOS it holds, which is the well's potential. |
| lu_b | Every point of the N+ areas outside the n-wells (Activ without pSD, gate areas included) lies within 20 um of a ptap. |
| wide_space | Beside a line wider than the rule's width, over a parallel run above the rule's run, the space is at least 0.22 um on Metal1 (wider than 0.3 um, run above 1 um), 0.24 um on Metal2 to Metal5 (wider than 0.39 um, run above 1 um), 0.6 um on Metal1 to Metal5 (wider and longer than 10 um), and 5 um on TopMetal2 (wider than 5 um, run above 50 um). |

Nets come from KLayout's netlist extraction through the contacts, the metals and the vias, named by the labels on the metals. A ring with a gap has no hole, so the gates it was meant to hold have no ring. A gate in a ring of the other tap is named as such.

The kit's own LU.b flags only an N+ area that lies wholly beyond 20 um of a tie. Ours flags any part beyond it. We grow the ties by a 256-sided disc whose corners lie on the 20 um circle, so a point within 19.9985 um always passes. The farthest N+ figure halves the reach down to 1 nm. The wide-line rules are those of the kit's M1.e and its like. The wide part of a metal is what remains after opening it by half the rule's width and 1 nm. One space check with projection metrics on the merged metal finds each space, between two lines or across a notch of one polygon, whose projected run is longer than the rule's run. A space counts where one of its two edges runs along a wide part for longer than the rule's run, so a line that narrows beside its neighbour counts only the run of its wide part. The least space that counts is the figure, and each space under the rule's is a violation.

A separation check from the metal to its own wide part, which is how the kit's deck writes M1.e, finds no space between two wide lines and none across the notch of one wide polygon. A wide line then lies in both layers, and its copy in the other layer shields the space. Only a narrow neighbour of a wide line was flagged that way. The cases in `tests/test_rules.py` therefore hold two wide lines side by side and a U shape with a slot between two wide arms, for Metal1, Metal2 and the 10 um rule on Metal4. Each is drawn 5 nm inside and 5 nm past its space, with a run 5 nm above and 5 nm below its length, and only the cases past the space with the longer run fail.

## Figures on the OTA

| figure | value | hand calculation |
|---|---|---|
| least ring margin, from a device's active to its ring's inner edge | 0.90 um | the clearance of 0.9 um that the layout script keeps from each row to its ring |
| farthest N+ from a tie | 4.125 um | half the inner height of the sinks ring, 8.25 um, since the sinks row crosses the ring's middle |
| least space beside a wide line | 0.80 um | between the Metal1 of a ptap ring and that of the ntap ring beside it, twice (sinks and pair, bias and sources), the 0.5 um from the ptap ring to the n-well and the well's 0.3 um past its ntap ring |

These come from `make rules` in the CI run at 4ccf43a. Before the wide-line rule was mended there, it read 0.90 um, because it missed the space between two wide lines, which both rings' Metal1 are. `tests/test_rules_ota.py` draws the committed record again and holds the second and third figure to the ring boxes and the clearance that the layout script prints and uses, and matches each ring that the layout script places to one that the rule script finds.

## The planted fault

`tests/faults/guard_ring_removed.patch` leaves the tap out of the top side of the sinks ring and keeps its Metal1. The kit's DRC passes on it and our rule script fails. Its first lines say why we open one side and do not leave out the whole ring.
