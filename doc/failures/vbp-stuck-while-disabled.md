# vbp stuck at its rail while en is low

Cause: with the bus at vss the replica tail carries nothing, so its low node rises to vdd and the amplifier drives vbp to its upper limit. After enable vbp needed 47 to 140 ns to come back, and the ring nodes collapsed meanwhile.

Fix: a detector on the bus switches a sink of 20 vbtail copies (200 uA) onto the replica's low node while the bus is at vss. vbp now settles within 7 to 33 ns of enable. The sink costs 200 uA while en is low.

Since then the replica keeps its tail whatever en does, so vbp stays regulated while en is low and the idle sink is gone. The replica, the tune stage and the bias then draw their running current while en is low.
