PRBS7 through an RC front end, written as the prbs bench writes its eye
.include PRBS_INC
rpd pd 0 1k
cpd pd 0 50f
vref ref 0 dc 10m
eout outp outn pd ref GAIN
rout outn 0 1k
.control
set num_threads=1
tran 0.5p $&prbs_stop
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
.endc
.end
