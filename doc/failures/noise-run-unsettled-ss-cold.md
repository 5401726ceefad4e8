# Phase noise run not settled at ss_cold

The phase noise estimate steps its inputs from 60 ns on and refuses a run whose base frequency moves by more than 0.1% between the windows before and after the steps. At the model's 433 MHz setting at ss_cold (high band code 6, tune +0.056 V) the base frequency moved by 0.143%, so the bench stopped with no figure.

Fix: the steps start at 70 ns, where the ring has settled at every corner's setting.
