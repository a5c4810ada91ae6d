# licon.15 of the kit's KLayout deck: npc encloses every licon on poly by 0.1 um.
# The kit's full deck (sky130A.lydrc) is installed with its front-end rules off, and the
# deck that signoff runs (sky130A_mr.drc) checks npc around poly licons only inside
# areaid:core (licon.6, 0.045 um), so this file runs the one rule on its own.
#   klayout -b -r flow/licon15.drc -rd input=CELL.gds -rd report=CELL.lyrdb

source($input)
report("licon.15", $report)
deep
threads(1)

poly = polygons(66, 20)
licon = polygons(66, 44)
npc = polygons(95, 20)
poly_licon = licon.and(poly)

# as the kit's deck writes it: npc edges nearer than 0.1 um to a poly licon inside it
npc.enclosing(poly_licon, 0.1, euclidian).output("licon.15", "licon.15 : min. npc enclosure of poly-licon : 0.1um")
# poly licon that npc does not cover at all, which an enclosure check cannot see
poly_licon.not(npc).output("licon.15_uncovered", "licon.15 : poly-licon outside npc")
