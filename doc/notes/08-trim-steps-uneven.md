# Trim steps uneven by 2% of a step

At typical the steps spread from 0.636% to 0.662%. In a full row both source paths of a unit conducted, and the series path depended on the column code, so a unit's current changed with bits that should not touch it.

Fix: the two source paths of each unit are exclusive and have equal resistance. The steps now lie between 0.656% and 0.661%.
