# bias: start-up node floating in power-down

Seen: the powerdown bench at the crossings gave 21.8 uA in power-down at ff, 1.98 V, 0 C with resistors and
capacitors high (ff_passive_high_cold), and 3.1 uA at ss, 1.98 V, 0 C (ss_cold_hv), against 1 to 7 nA at
70 C. A copy of the deck with a supply source per block put all of it in bias. At the end of the run kick sat
at 1.22 V, the nodes of the start-up's pull-up stack at 2.07 V (above the supply), vbp at 1.82 V and vbn at
36 mV, and kick was falling by about 0.1 V per ms.

Cause: in power-down nothing holds kick. xms4 is off because xmq1 grounds vbn, and the pull-up stack is off.
The stack's inner nodes end above the supply, so the channel charge of its long devices is pushed into them
and into kick as pd rises. At 0 C kick keeps that charge for milliseconds, and xms5 conducts from vbp, held
at the supply by xmq2, into vbn, held at ground by xmq1. At 70 C leakage empties kick before the bench's
measurement window, so the ff_hot runs never showed it.

Fix: an nfet from kick to vss gated by pd, sized like xmq1 (xmq5). In a copy of the
ff_passive_high_cold deck it brought the power-down current down to 1.4 nA. The start-up bench is rerun at
every corner with it.
