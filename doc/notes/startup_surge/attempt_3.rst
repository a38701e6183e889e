Power-up surge, attempt 3: follower narrowed to 3 um
====================================================

Seen: 21.33 mA at ff_hot on the extracted cell with the 4 um follower
(signoff run, extracted), against 21.24 mA.

Tried: the follower narrowed to w = 3 um, l = 0.5 um.

Result: 20.84 mA at ff_hot but 21.243 mA at ff_cold, 3 uA over the bound
(startup bench, code 14, extracted), with 0.28 V of X headroom at ff_hot and
0.40 V below VPA less 0.5 V at ss_cold (loop bench, extracted). A narrower
follower takes X headroom that ff_hot no longer has. The overshoot is about
20 % of the final current for about a microsecond while the replica's
cascode is starved by the low VCAS of a ramping VPA, and the next step would
hold the loop until VCAS has settled instead of narrowing the follower
again.
