# Charge per transfer below the knee

The first fit of the charge per transfer was a straight line in VOUT through points at 2.2, 2.6 and 3.0 V, as an ideal doubler gives (C_fly (2 VDD - VOUT)). The held-output deck gave 4.14, 4.00 and 2.83 pC at tt, which no line fits: the charge barely changes below about 2.7 V and falls at 5.3 pF a volt above it.

Cause: each charge switch is gated by the opposite top plate, which ends a transfer near VOUT. Below VDD plus the switch threshold the switch cannot pull its flying capacitor up to VDD, so the precharge is VOUT less a threshold, and the charge C (precharge + VDD - VOUT) no longer depends on VOUT to first order.

Fix: the model takes the precharge as the lower of VDD and VOUT - V_TN - K_TN (VOUT - VDD). The bench holds the output at 1.9 and 2.5 V below the knee and at 2.9 and 3.1 V above it, and checks the fit at 2.2 V with VDD 10% high. The worst point is within 0.6% of the fit at tt.
