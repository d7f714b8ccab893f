# Floorplan of the Miller OTA

`layout/miller_ota.py` draws the OTA from the kit's SG13_dev PCells, reading every size from `sizing/miller_ota.toml`. The rows, units, tap rings and the small routing helpers live in `layout/placement.py`, which the comparator will share. `make` writes a picture of the whole layout to `build/miller_ota.png`.

## Where each device sits

| place | devices | ring and its net |
|---|---|---|
| top, across the whole block | M5, M7, M14, M15 in one row of PMOS units, M17 under them | ntap ring and n-well on vdd |
| right, under the sources | the bias NMOS M16, M18, M13, M12 | ptap ring on vss |
| left, under the sources | the input pair M1, M2 in two rows | ntap ring and its own n-well on tail |
| left, at the bottom | the mirror M3, M4 and the second stage M6 | ptap ring on vss |
| middle | Cc, with Rz at its lower right corner | none |
| bottom | RB, a straight rppd bar | none |

The PMOS sources share one well with the start-up pull-up, since all of them have their bodies on vdd. The input pair has a well of its own tied to the tail, so that its body follows the common mode. Cc sits between the pair and the bias row, where its bottom plate reaches `n1` on a short Metal5 tab and its top plate reaches Rz on TopMetal1.

## The input pair

M1 (A) and M2 (B) are four units each. A unit is two fingers of 8.75 by 0.5 um with the source on both sides, so every unit in a row shares its source contacts with its neighbours. The upper row holds A B B A and the lower row B A A B, and both devices have the same centroid in x and in y. A linear gradient of threshold or oxide across the pair then moves M1 and M2 alike. Each row ends in a dummy finger whose gate, source and drain are on the tail, which gives the outer units the same poly and diffusion neighbourhood as the inner ones. The extraction drops these dummies, as they short to one net.

The wiring treats the two devices alike. The gate straps of both rows face the channel between them, where `inn` and `inp` run on Metal2 and reach each strap by a Metal1 stub. Each drain net has a Metal2 track across the four units of its outer pair in one row and across its two inner units in the other, and one Metal3 drop joins the two tracks and runs on to the mirror. The source rows go straight to the ring, and the tail enters the ring in the middle of its top side, so both rows draw their current through the same ring.

## The mirror and the second stage

M3 (A) and M4 (B) are two single-finger units of 4.5 by 1 um each, in the order A B B A. The drain of M4 is the one contact row in the middle, the sources lie between each A and B, and the drains of M3 lie at the two ends, where the gate strap picks them up as the diode. A dummy NMOS finger with every terminal on vss stands beyond each end. M6 has the finger of M3 and M4 and sits beside them, sharing the right dummy's source row, so that the offset condition of the notes holds for devices of the same finger.

## The PMOS sources

M5, M7, M14 and M15 are units of one PMOS, one finger of 4 by 2.5 um, so each mirror ratio is the count of units that the sizing writes. M14 stands at the left end and M15 at the right end. Between them the units of M5 and M7 come in pairs that share a drain row, and the pairs of M5 are spread evenly among those of M7, so that the ratio of tail to second stage current sees the same gradient. A dummy unit with every terminal on vdd stands beyond each end. The drains of M5, M7 and M15 each have a Metal2 track at their own height along the row.

## Rings

Every MOS group lies inside a closed tap ring of Metal1 on Activ with a contact every 0.36 um. The NMOS groups have ptap rings tied to vss, which the block's vss pin reaches. The two n-wells have ntap rings tied to their own potential, vdd for the sources and the tail for the pair. The two ptap rings are joined on Metal2 and Metal3.

## What the simulations see

The Monte Carlo of the kit draws each instance's mismatch from its area alone and knows nothing of gradients, so it can't show what the common centroid gains. Splitting a device into units gives it more independent draws of smaller devices, which leaves the expected sigma the same but changes which numbers a fixed seed draws. The runs below compare the offset of the finished layout with the side-by-side layout and the schematic.

## Offset runs

All runs are on the committed sizing record, whose mirror is two units of 4.5 um fingers. The side-by-side layout is the layout script as it stood at f6cc169, which drew M1 and M2 side by side in one row between two dummies and M3 and M4 side by side, each as one device. Its runs are from the commit 9d75530, which has that script and this record.

The systematic offset at tt reads 0.1263 mV on the schematic and 0.1235 mV on the extracted common-centroid layout, so the layout moves it by -2.9 uV. At the other ten corners the difference lies between -3.8 and -0.6 uV. The schematic's figures are `signoff sim signoff/miller_ota.toml offset --schematic -j 6`, kept in `tests/fixtures/schematic_offset.toml`, and the extracted ones come from the whole `signoff run`. `naspole layout-offset` prints both after each run and fails where they part by more than 0.1 mV at tt.

| netlist | samples | -40 degC (mV) | 27 degC (mV) | 125 degC (mV) | run |
|---|---|---|---|---|---|
| schematic | 40 | 1.256 | 1.220 | 1.168 | `signoff sim signoff/miller_ota.toml offset --schematic -j 6` |
| schematic | 300 | 1.336 | 1.294 | 1.236 | the same with `--samples 300` |
| side-by-side layout | 40 | 1.667 | 1.611 | 1.524 | `signoff sim signoff/miller_ota.toml offset -j 3` at 9d75530 |
| side-by-side layout | 300 | 1.291 | 1.256 | 1.200 | the same with `--samples 300` |
| common-centroid layout | 40 | 1.532 | 1.500 | 1.444 | the whole `signoff run` |
| common-centroid layout | 300 | 1.385 | 1.352 | 1.299 | `signoff sim signoff/miller_ota.toml offset --samples 300 -j 6` |

The 95 percent interval of a sigma of 300 samples reaches about 8 percent to either side, and that of 40 samples from 18 percent below to 28 percent above. The three netlists list their devices differently, so a seed draws other numbers for each, and the rows are not paired. Within those intervals the layouts and the schematic agree. The note "Offset sigma after extraction", section Finding, found that splitting devices into fingers lowers the expected sigma by 0.5 percent on the earlier record. We did not repeat that replay for the units of this layout.

## What is left

The loop post's fits of order 8 and 9 disagree on the second pole of the extracted common-centroid layout at ss_hot_typ, ss_hot_rlow and fs_hot, so `naspole report` shows p2 there as none. The phase margin and the gain, which the rows judge, come from the loop gain itself and are not affected. Our own rule script, which checks the rings, is a later work item (signoff/pending, naspole:rules).

# Floorplan of the brown-out comparator

`layout/brownout_comp.py` draws the comparator with the same helpers, reading the comparator's sizes from `sizing/brownout_comp.toml` and its bias cell's from `sizing/miller_ota.toml`, and `make` writes a picture to `build/brownout_comp.png`. The cell is 57.51 by 32.73 um.

## Where each device sits

| place | devices | ring and its net |
|---|---|---|
| left, full height | the input pair M1, M2 in two rows | ntap ring and its own n-well on tail |
| right, at the top | M20, M7, M14, M5, M15 in one row of PMOS units, the inverters' PMOS M11 and M13 at its left, M17 under them | ntap ring and n-well on vdd |
| right, under the sources | the inverters' NMOS M10 and M12 under their PMOS, then the bias NMOS M16, M18, M13, M12 of the bias cell | ptap ring on vss |
| right, below that | M19, M6 under M7, and the keeper M21 | ptap ring on vss, sharing the bias ring's bottom side |
| bottom, full width | the loads M3, M4, M8 and M9 in one row | ptap ring on vss |
| under the loads | RB, a straight rppd bar, its top end under M12 of the bias cell, and under it RO, a straight rhigh bar from the same left end | none |

The three ptap rings are joined on Metal2. The pair's well sits beside the vdd well, which brought the cell from 2301 um2 in the first floorplan to 1727 um2. The second stage's mirror added a unit to the sources' row and widened the cell, and RO added a row at the bottom, which brought it to 1882.0 um2.

## The input pair

M1 (A) and M2 (B) are six units each of two fingers of 6 by 0.5 um with the source on both sides. The upper row holds A B B A A B and the lower row B A A B B A, so every place of the two rows holds each device once and both have the same centroid. Each row ends in a dummy on the tail. `inn` and `inp` run on Metal2 between the rows and leave to the left, as in the OTA.

## The loads

M3, M4, M8 and M9 set alpha, so they are single fingers of 1 by 2 um in one row, three for each diode and five for each cross-coupled device, with a dummy at each end and one in the middle. The right half is the mirror image of the left with M3 and M4, and M8 and M9, exchanged, and every device has its centroid on the middle dummy. Neighbouring units share a drain or a source. Of the orders that put all four centroids on the middle, the script takes the one with the fewest gate straps. A drain that M3 shares with M8 lies between a strap of `n1a` and one of `n1b`, so the row does not join its diodes itself, and each strap reaches its drain track on Metal3. The tracks of `n1a` and `n1b` run along the row on Metal2 and carry the labels that the hyst bench probes.

## The second stage

M6 and M19 are four fingers and one of the loads' finger, so their ratios to M4 and M3 are counts of equal fingers (DR19). Their gates reach the tracks of `n1b` and `n1a` on Metal3. M21 is a single finger of 0.15 by 10 um at the row's right end, and its gate rises on Metal3 to the `pbias` track of the bias row.

## The sources and the bias cell

M5 (three units), M7 and M20 (one unit each) are units of the OTA's PMOS source, with M14 and M15 of the comparator's own bias cell and a dummy at each end. M20 and M7 form the second stage's mirror at the row's left end, sharing their source, and `mirror` runs on Metal3 from the drain of M20 down to that of M19. The bias cell's NMOS and RB are drawn as in the OTA, from the OTA's record.

## The output's bleed

RO lies under RB from the same left end, where a Metal1 wire ties both to vss. Its right end reaches `out` on Metal4, which runs down from the inverters' `out` column and along RO, since nothing else in the cell uses Metal4 there.
