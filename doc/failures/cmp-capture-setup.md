# Setup of the calibration decision at the slow corner

The first pass of the trim logic through the stock flow missed setup by 0.79 ns at the slow corner (ss_100C_1v60, 5 % derate). The constraint puts cmp 39.68 ns after the phi1 rise, because the comparator strobes at the phi2 fall, 1.5 ns before the next phi1 rise, and the sub-ADC bench measured up to 1.18 ns from that fall to cmp (ss_cold, commit 0087232). The search used cmp inside the trim code's next-state logic, so the path ran through a port buffer and three decode gates (1.32 ns) into a trim flop with 0.26 ns of setup, which its clock reached 0.47 ns after the edge.

The fix captures cmp in a flop of its own with nothing before its input, and the trim code takes the captured decision at step 5 of the trial instead of step 4. The trials keep their six cycles and the search its 34. The flow's port buffering then put a delay buffer (clkdlybuf4s15_1, 0.35 ns) in front of the capture flop, which left 0.19 ns, so the script sets DONT_BUFFER_PORTS. The routed logic now has 0.42 ns of setup slack, at the fast corner, where the clock tree is shortest (flow bench, commit ee41c6c).
