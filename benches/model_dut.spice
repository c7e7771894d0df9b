* divotpa as its behavioural model
.subckt divotpa RFIN RFOUT PD IBIAS VDD VSS lbias=2n
NPA RFIN RFOUT PD IBIAS VDD VSS divotpa_model
.ends divotpa

.model divotpa_model divotpa
+ gain_db=@gain_db@ phase_deg=@phase_deg@
+ psat_dbm=@psat_dbm@ smooth=@smooth@
+ tau_bias=@tau_bias@ idd_on=@idd_on@ idd_off=@idd_off@ r_ibias=@r_ibias@
