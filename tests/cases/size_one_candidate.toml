# The targets of sizing/miller_ota.targets.toml with one candidate, the committed choice, so the
# tests of bad input run in seconds.

[targets.dc_gain]
margin = 3

# We want 15 percent. The best candidate that meets the other targets reaches 1.6 percent, a miss
# that signoff/pending lists.
[targets.gbw]
margin_percent = 1

[targets.phase_margin]
margin = 5

[targets.supply_current]
margin_percent = 15

# The bound is 1.8 mV as signoff's 40 samples would read it, see doc/sizing.md.
[targets.offset_sigma]
margin = 0.7

# The notes' condition sets the systematic offset only where M6 and M4 share their length, so the
# sizing predicts it and holds it to 0.3 mV either way.
[targets.offset_systematic]
margin = 0.2

# Slew of 20 V/us at every point and settling within 50 ns at tt are targets too, but no candidate
# of this grid meets them with the others, so they stand in signoff/pending with their best figures.

[targets.psrr]
margin = 0
at = "tt"

[targets.cmrr]
margin = 0
at = "tt"

[targets.noise]
margin = 0
at = "tt"

# The layout script draws each candidate that meets the others, from the least current up.
[targets.area]
margin = 0

[choices]
compensation_pf = [1.2]
pair_gm_id = [16.0]
pair_length = [1.0]
mirror_length = [1.5]
source_length = [2.0]
second_length = [1.5]
second_pole = [1.5]
zero = [0.7]
bias_ua = [6.0]
mirror_gm_id = [14.0]
gbw_mhz = [46.0]
bypass_pf = [0.0]
