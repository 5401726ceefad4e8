# Converter tail switched through a pass gate

Cause: switching the converter's tail gates between vbd and vss through a pass gate charged 60 fF of gate slowly at ss_cold, so the delay drifted about 5 ps over ten cycles after enable.

Fix: the tail gates sit on vbd, and a wide NMOS foot switch driven by en opens each tail's source. Its drop is about 6 mV.

The converter has since lost its tail altogether; see the note on converter delay mismatch.
