# Floor plan errors ended the layout script with success

Cause: the layout script refused a bad floor plan with SystemExit and a message. KLayout's `-r` ends with status 0 for SystemExit with anything but a number and prints nothing, so `make layout` went on and left the previous GDS in place.

Fix: the script raises its own FloorPlanError, which KLayout prints with its traceback and ends with status 1.
