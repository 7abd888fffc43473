# TDC trim loads spread around the ring

The first fast ring gave trim bit j to stage j, so a thermometer word loaded one block of neighbouring stages. In the 0 ps held run at tt with word 6, the lag between the fast and the slow edge at the same node shrank by about 0.5 ps per step where the edge crossed the loaded stages and by 4.7 ps elsewhere, against a 3.25 ps average. The catch could then land anywhere in a long flat stretch, which adds an error that depends on where in the ring the conversion ends.

Bit j now loads stage 0, 7, 2, 13, 9, 4, 11, 6, 3, 14, 5, 8, 10, 1, 12 in that order. The order was found by a seeded search so that, at every word from 0 to 15, every pair of neighbouring stages (one vernier step) carries within one unit of its share. The slow ring has every unit on and does not depend on the order.
