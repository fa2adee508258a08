# LA1 had no tail headroom below the TIA output

The gm/ID tables (make tables) show nfet_01v8_lvt at gm/ID 20 needing 0.68 V of V_GS at ss_cold
(L = 0.15 um) and 0.59 V at L = 0.5 um, while the TIA output sits at 0.69 V there. An lvt LA1
pair driven from the follower output would leave its tail 0 to 0.1 V. LA1 is now driven from
the TIA's gain node (the drain of M1, 1.1 to 1.35 V), which carries the same signal one V_GS
higher, and all three stages share one nfet_01v8 design.
