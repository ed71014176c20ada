# Trim range of only 19.8% at the slow corner

The trim units were about 2.4% weaker than the base current at ss and 1.8% stronger at ff. The kit's corner shift of the threshold scales with the device's total width, so a 2 um unit and a 240 um base moved differently.

Fix: the base and the reference are built from copies of the unit. The corners now agree within 0.1%, and the base was moved from 122 to 120 units to balance the range against the step limit.
