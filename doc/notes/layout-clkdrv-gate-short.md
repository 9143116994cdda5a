# GATE of leg A shorted across the cell

The first extraction of the redrawn drivers did not match: one pfet short, and GATE of leg A merged with PHB and with GATE of leg B.

Cause: the leg procedure used `drain` both for the predriver's drain and as the loop variable over the XMKP1 fingers. After the loop it held 9.78, an unsigned position, so leg A's GATE track ran from x = 9.78 to -14 and crossed the PHB track and leg B's GATE track. The predriver's own drain column was left off the track.

Fix: the loop variables are now `supply` and `middle`, and the predriver drain is held in `gate`. LVS matches.
