# Follower at ff, 70 C, 0.45 V: attempt 2

Input pfets at L = 0.5 and 0.6: 38.3 and 24.3 mV on the schematic, but at ss, 0 C the follower rang at mid-supply + 50 mV (246 and 305 %).

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are follows_hot_low_supply, startup_hot_low_supply and startup_hot_low_supply_yield. doc/failures.md, entry "Follower at ff, 70 C, 0.45 V (open)", gives the cause and the other attempts.
