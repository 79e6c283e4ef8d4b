* the bias cells at their intended state, for benches of rx: rxfe's ptat as xbias, rxbias as
* xrxbias on the nets of cells/rx.sp
* Without these, gmin stepping on the whole receiver now and then meets a singular matrix at
* one of ptat's HBTs.
.nodeset v(xbias.mirror)={vdd-1.1} v(xbias.cascode)=1.8 v(xbias.base)=0.78
.nodeset v(xbias.collector)=0.75 v(xbias.emitter)=0.055 v(vbt)=0.45
.nodeset v(xbias.vbs_diode)=1 v(vbs)=1
.nodeset v(xrxbias.base)=0.75 v(xrxbias.collector)=0.75 v(xrxbias.emitter)=0.05
.nodeset v(xrxbias.cascode)=1.7 v(xrxbias.mirror)={vdd-1.1}
.nodeset v(xrxbias.vbe_base)=0.75 v(xrxbias.vbe_collector)=0.75 v(xrxbias.vbe_drive)=1.7
.nodeset v(xrxbias.vbe_mirror)={vdd-1.1} v(xrxbias.flat)=0.88 v(xrxbias.difference)=0.85
.nodeset v(xrxbias.sink)=0.8
.nodeset v(vbp)=0.44 v(vbf)=0.44 v(vpd)={vdd-0.7}
