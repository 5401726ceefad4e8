# NBL spacing between the well ties of two cells

Cause: the kit's ntap1 draws nBuLay 0.24 um beyond its diffusion. The ties of two abutting cells ended 0.6 um apart, and their nBuLay came 0.52 um apart against the 1.5 um of NBL.b.

Fix: each cell's well tie ends 1 um inside the cell edge. The Via1 contacts of the guard ring also lacked Metal1 enclosure (V1.c1), because a 0.6 um wide ptap1 draws only one column of contacts with 0.16 um of Metal1, so the ring carries its own Metal1 over the full tie.
