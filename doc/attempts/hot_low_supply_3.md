# Follower at ff, 70 C, 0.45 V: attempt 3

Restore threshold nfet W = 4 and 6 (lower trip): 45.6 mV on the schematic; 56.9 mV extracted with the input pfets at L = 0.5 (kept).

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are follows_hot_low_supply, startup_hot_low_supply and startup_hot_low_supply_yield. doc/failures.md, entry "Follower at ff, 70 C, 0.45 V (open)", gives the cause and the other attempts.
