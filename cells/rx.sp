* rx top wiring, included at a bench's top level with cells/rxfe.sp
* The new blocks' supply is vcc_rx, so that a bench can read their current apart from rxfe's.
xrxbias vbp vbf vpd vcc_rx gnd rxbias
xla outp outn dout_p dout_n tapp tapn senp senn tail biasp biasn sq vbp vbf vpd vcc_rx gnd la
xlaol senp senn tail biasp biasn vbf vcc_rx gnd laol
xlosdet tapp tapn th0 th1 det vbt vcc_rx vdd gnd losdet
