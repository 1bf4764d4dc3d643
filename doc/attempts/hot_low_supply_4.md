# Follower at ff, 70 C, 0.45 V: attempt 4

Equal-path output stacks, input pfets 8 x 3/0.5 and the tail at 2/4: 12.6 mV extracted, but 84.3 % overshoot at ss, 0 C and about 231 nA at tt; not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are follows_hot_low_supply, startup_hot_low_supply and startup_hot_low_supply_yield. doc/failures.md, entry "Follower at ff, 70 C, 0.45 V (open)", gives the cause and the other attempts.
