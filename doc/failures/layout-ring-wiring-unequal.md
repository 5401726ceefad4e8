# Unequal wiring on the ring nodes

Cause: the first core layout gave the eight ring nodes 85.3 to 91.3 fF of wiring, a spread of 7%. The spines of inp and inn had different neighbours, so p3 and n3, which the crossing routes through the other spine of cell 0, differed from the rest, and outp and outn ran on tracks of different lengths with a neighbour on one side only. The ring port spines also ran side by side at 0.3 um, which put 6.7 fF between p0 and p1.

Fix: the ring port spines sit in one group between two ground spines with an empty slot between each pair, the rows order their tracks so that every ring port track has a neighbour on both sides, and the local tracks of a band share one length. The bundle that joins the cells lies just above the input pair and its pitch is 0.9 um. The eight nodes now carry 74.1 to 74.7 fF (spread 0.8%).
