# Drain vias on the clock driver kick fingers

The first build of the redrawn drivers failed DRC with 296 Magic errors (met2.5 - met2.4 and via.5a - via.4a) and 26 KLayout m2.5 errors, all on via1.

Cause: a drain via is 0.26 um wide, and the generator's metal1 stripe under it only 0.23 um, so metal1 never encloses the via across its width. The earlier drains got away with it because a metal2 column ran past at least one end of each via. The new KICKM vias had metal2 only on their upper part and the KICK vias only on their lower part, so neither end was enclosed, and the via1 under the XMPD drain on the GATE track ended flush with its metal2.

Fix: every drain via is now drawn with a metal1 and a metal2 column of its own width, 0.05 um and 0.09 um past each end. The KICKM bar moved up 0.05 um to keep its spacing to the KICK vias. DRC is clean in both decks.
