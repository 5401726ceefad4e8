# Forced-code test without the drawn core

Cause: once every whole-VCO bench simulated the extracted core, the forced-code test still copied only the tracked files and the leaf netlists into its scratch folder. The phase bench in that copy found no build/layout/cesro_core.gds, printed no frequency, and the test failed CI.

Fix: the test now copies build/layout as well, and its make target depends on the layout.
