# DAC leg fault could not be built

Cause: a planted fault that drew the delay cell's two-unit tail leg with three units stopped `make layout` with "FloorPlanError: row tail bottom: the delay cell has no device ML20", because the core's layout script places the tail devices by name. Without a new layout the extracted core would no longer match the delay cell's schematic.

Fix: the model's fault swaps the code0 and code1 inputs of the tail switch gates in cesro_ctrl, which the drawn core does not hold. Code 1 then turns on two units and code 2 one unit, which opens a gap of about 0.7 unit legs after codes 0 and 4.
