# Swing run stopped on a missing rise

Cause: the swing bench estimated the period from the first two rises of the last 20 ns and measured its two windows of three periods forward from 7.5 periods before the pause. At ss_cold, with the delay cell 1.5 times as wide, one high band setting was still slowing down at its first pause, so the seventh rise fell after the pause and the measure found nothing. ngspice printed an error, and the run gave no swing at ss_cold although the next pause read the setting.

Fix: the deck counts the rises back from the last one before the pause, as the model's transients do, and takes the windows only when the earliest of them lies after 32 ns. The swing at ss_cold is then 404.7 to 587.8 mV.
