# Logic flow: core and clock tree after the one-shot check

## 1 What failed

The one-shot check after a large input added 31 flops to the control logic (72 in the joined netlist against 41). With the earlier 74.9 um by 75.6 um core the stock flow stopped in global placement at 131 % of the core's capacity (GPL-0301). On a larger core the flow finished, but the new electrical checks of the flow bench failed at both corners. The clock root buffer drove 16 leaf buffers against the library's fanout limit of 8, and the 13 dummy loads that clock tree synthesis inserted showed as unannotated drivers.

## 2 Cause

With 67 sinks in clusters of at most 8, the H-tree has 16 leaves. Its upper segments were shorter than the 100 um buffer distance, so no buffer was placed on them and the root drove every leaf. The dummy loads are inverters whose outputs have no net, so the parasitics report lists them as drivers without parasitics, and a net-less pin cannot be annotated.

## 3 Fix

The core is 104.2 um by 105.8 um (28 rows of 217 sites), 66 % filled after the flow. The clock tree arguments are given in full: buffers every 20 um and no dummy loads. The flow then has no route violation, no unannotated driver and no slew, capacitance or fanout violator, with 0.417 and 0.236 ns of setup and hold slack at the slow corner and 0.892 and 0.072 ns at the fast corner (flow bench, run outside CI on the version that added the check).
