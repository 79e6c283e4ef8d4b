rxfe opramp: operating point against the end of a slow supply ramp from rest
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply, 0 to vdd in 10 us
* The dc value serves the operating point. The transient's own operating point takes the
* ramp's value at time 0, so the ramp starts from a dead circuit without uic.
vcc vcc 0 dc {vdd} pwl(0 0 10u {vdd})

* photodiode at 10 uA
ipd 0 pd dc 10u
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

* HBT terminals and self-heating nodes
.save v(vcc) v(in) v(xcore.outs) v(xcore.xtp.xs.ea) v(xcore.xtp.xs.eb)
.save v(xcore.xtp.inr) v(xcore.outr) v(xcore.xtp.xr.ea) v(xcore.xtp.xr.eb)
.save v(outp) v(outn) v(xcore.xpa.ep) v(xcore.xpa.en) v(xcore.xpa.top)
.save v(xbias.base) v(xbias.collector) v(xbias.emitter)
.save v(xcore.xtp.xs.xq1a.t) v(xcore.xtp.xs.xq1b.t) v(xcore.xtp.xr.xq1a.t) v(xcore.xtp.xr.xq1b.t)
.save v(xcore.xpa.xq1a.t) v(xcore.xpa.xq1b.t) v(xcore.xpa.xq2a.t) v(xcore.xpa.xq2b.t)
.save v(xcore.xpa.xqd.t)

.control
set num_threads=1
op

* ramp, then held for 50 us, about 60 time constants of the offset loop's low corner
tran 10n 60u 0 20n
let last = length(time) - 1

* largest step between op and ramp end, and drift over the last 10 us
let held = floor(mean(time lt 50u) * length(time))
let op_ramp_uv = 0
let ramp_drift_uv = 0
foreach node xcore.outs in xcore.xtp.xs.ea xcore.xtp.xs.eb xcore.outr xcore.xtp.inr xcore.xtp.xr.ea xcore.xtp.xr.eb outp outn xcore.xpa.ep xcore.xpa.en xcore.xpa.top xbias.base xbias.collector xbias.emitter
  let final = v($node)
  let start = op1.v($node)
  let ending = final[last]
  let step = abs(ending - start) * 1e6
  let drift = abs(ending - final[held]) * 1e6
  echo "$node op $&start ramp $&ending step_uv $&step drift_uv $&drift"
  if step > op_ramp_uv
    let op_ramp_uv = step
  end
  if drift > ramp_drift_uv
    let ramp_drift_uv = drift
  end
end

* temperature rise of each self-heating HBT
let op_ramp_dt_mk = 0
foreach node xcore.xtp.xs.xq1a.t xcore.xtp.xs.xq1b.t xcore.xtp.xr.xq1a.t xcore.xtp.xr.xq1b.t xcore.xpa.xq1a.t xcore.xpa.xq1b.t xcore.xpa.xq2a.t xcore.xpa.xq2b.t xcore.xpa.xqd.t
  let final = v($node)
  let start = op1.v($node)
  let ending = final[last]
  let step = abs(ending - start) * 1e3
  echo "$node op $&start ramp $&ending step_mk $&step"
  if step > op_ramp_dt_mk
    let op_ramp_dt_mk = step
  end
end

let supply_start = v(vcc)[0]
echo "supply_start_v = $&supply_start"
echo "op_ramp_uv = $&op_ramp_uv"
echo "ramp_drift_uv = $&ramp_drift_uv"
echo "op_ramp_dt_mk = $&op_ramp_dt_mk"
.endc
.end
