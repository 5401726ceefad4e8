# Pair dummies left in the LVS netlist

Cause: the end dummies of the input pair share the tail diffusion, so their drain and source sat on tail while their gates sat on vss. LVS drops only dummies whose terminals are all on one net, so it found four NMOS more in the layout than in the schematic and left the tail nets unmatched.

Fix: every dummy's gate is tied to the column it shares with its neighbour, so the whole dummy sits on one net and LVS drops it.
