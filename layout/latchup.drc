# ==========================================================================
# latchup.drc : rule LU.b of the kit, read for each part of N+Activ
# ==========================================================================
# Rule LU.b: the space from each part of N+Activ outside NWell to a substrate
# tie is at most 20 um. The kit's deck flags an N+Activ shape only when no part
# of it comes within 20 um of a tie; this deck flags every part farther away.
# Layers and derivations as in the kit's deck; distance by the kit's octagon
# sizing of the ties.
#   klayout -b -r layout/latchup.drc -rd in_gds=GDS -rd topcell=CELL -rd report=LYRDB

source($in_gds, $topcell)
report("LU.b for each part of N+Activ", $report)
flat
threads(1)

activ       = input(1, 0)
nsd_block   = input(7, 21)
psd         = input(14, 0)
nwell       = input(31, 0)
pwell_block = input(46, 21)

pwell    = extent.not(pwell_block).not(nwell)
nact_fet = activ.not(psd.join(nsd_block)).and(pwell)
ptap     = activ.and(psd).and(pwell)

# 20 um of ties' reach, grown in 0.5 um octagon steps as the kit's deck grows it
reach = ptap
40.times { reach = reach.sized(0.5.um, octagon_limit) }

nact_fet.not(reach).output("LU.b",
    "Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um")
