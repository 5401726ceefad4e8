# Charge injection of the precharge switch

Cause: the NMOS precharge switch dumped its channel charge on the bus as it opened. The bus fell 3 to 7 mV and was refilled from the filter capacitor through a weak transfer switch, over 100 ns at ss_cold.

Fix: the precharge switch has L = 0.3 um, which halves its charge, and the transfer switch is 0.8 um by 0.3 um. vbn moves at most 0.15 mV at the transfer.

Since then the precharge and transfer switches are gone; see the note on the bus capacitor's plate switch.
