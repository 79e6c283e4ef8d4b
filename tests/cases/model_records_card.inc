* rxfe model parameters at tt, written by model/bench.py from the transistor runs beside it
.model rxfe_fit rxfe
+ zt=1.3e+03
+ f0=1.2e+10
+ q=8.7e-01
+ fl=2.1e+05
+ loopgain=1.35e+03
+ vos=0
+ irn=1.7e-11
+ vlim=9.4e-01
+ vin=8.7e-01
+ rin=1.0e+00
+ vcm=1.05e+00
+ idd=1.44e-02
