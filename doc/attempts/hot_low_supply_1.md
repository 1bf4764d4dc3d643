# Follower at ff, 70 C, 0.45 V: attempt 1

Pull-up switches at L = 0.5 in place of 0.35 (idle leakage 12 against 65 nA/um): 90.6 mV to 48-70 mV, schematic.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are follows_hot_low_supply, startup_hot_low_supply and startup_hot_low_supply_yield. doc/failures.md, entry "Follower at ff, 70 C, 0.45 V (open)", gives the cause and the other attempts.
