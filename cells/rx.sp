* rx top wiring, included at a bench's top level with cells/rxfe.sp
* The new blocks' supply is vcc_rx, so that a bench can read their current apart from rxfe's.
xla outp outn dout_p dout_n tapp tapn biasp biasn sq vbt vcc_rx gnd la
xlaol dout_p dout_n biasp biasn vbt vcc_rx gnd laol
xlosdet tapp tapn th0 th1 det vbt vcc_rx vdd gnd losdet
