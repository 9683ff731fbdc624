# dac_array layout: gate pads under Metal1's minimum area

**Failure.** The first drawn array failed the kit's DRC with 512 violations of M1.d (Metal1
area at least 0.09 um2): every unit's two gate pads, 0.29 x 0.29 um (0.084 um2), drawn just
large enough to enclose the contact and the Via1 above it.

**Cause.** The pad was sized from the enclosure rules alone; a pad that no other Metal1 joins is
also held to the minimum area. The dummies' pads passed, because their tie joins them to avdd.

**Fix.** The gate pad is 0.30 x 0.32 um (0.096 um2) in `layout/dac_array.py`; the kit's DRC
(`signoff run signoff/dac_array.toml --only drc,lvs`) finds no violation.
