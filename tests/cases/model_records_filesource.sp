Seeded noise current through ngspice's filesource into 1 ohm
anoise %vd([noise 0]) noisesamples
.model noisesamples filesource(file="NOISE_FILE" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
gnoise 0 out noise 0 1
rload out 0 1
.control
set num_threads=1
tran 1p 100n 0 1p
linearize v(out)
set wr_singlescale
wrdata out.txt v(out)
.endc
.end
